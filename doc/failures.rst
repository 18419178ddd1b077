Design failures
===============

Each failure met while designing, with its cause, its fix and the run that showed it. Block runs are schematic
simulations at the corner named.

Loop
----

``loop-polarity``
   The first transistor oscillator run at tt showed the frequency falling as vtune rises (band 9 at 2.406 GHz at
   0.8 V, lock at 0.90 V), because the nfet varactors gain capacitance as their gates rise. With the pump wired as
   planned the loop would have run away. The analog top now drives the pump's down branch from the detector's up
   output. Run: the loop bench's oscillator points at tt (schematic).

Behavioural stand-ins
---------------------

``bias-sinks``
   The all-behavioural loop crashed ngspice 45 in its operating point, because the stand-in bias sank 20 uA from
   outputs that no stand-in block loads. The sinks are now limited to zero current at zero volts.

``flop-delay``
   The stand-in detector's reset pulse came out 1.2 ns wide, because XSPICE's d_dff has 1 ns output delays by
   default. Its rise and fall delays are now set.
