Crossings
=========

The sign-off corners pair slow with hot and fast with cold, each with the reference that is hardest for the tank
there. Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges
allow. All runs are schematic simulations of the committed netlists (``make netlists``), one ngspice process a run.

.. list-table:: Conditions
   :header-rows: 1
   :widths: 20 12 10 10 18 30

   * - Condition
     - Process
     - Rail (V)
     - Temp (C)
     - Resistors, capacitors
     - Note
   * - tt, ss_hot, ff_cold
     - tt, ss, ff
     - 1.8, 1.71, 1.89
     - 25, 110, -40
     - nominal, high, low
     - the sign-off corners
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - slow and cold
   * - ff_hot
     - ff
     - 1.71
     - 110
     - low
     - fast and hot at low supply
   * - ss_hot_rclow, ss_cold_rclow
     - ss
     - 1.71
     - 110, -40
     - low
     - passives against transistors
   * - ff_cold_rchigh, ff_hot_rchigh
     - ff
     - 1.89, 1.71
     - -40, 110
     - high
     - passives against transistors

Every run is made by ``benches/crossing.py``, which writes the corner's header and the cells into a run folder and
sets the environment of a sign-off bench. For example::

    python3 benches/crossing.py ss_cold build/xing/ldo_ss_cold --deck benches/ldo.sp
    python3 benches/crossing.py ff_hot build/xing/vco_ff_hot python3 benches/vco.py

``make crossings`` runs the block benches below at all nine conditions, each in its own folder under
``build/xing``.

Results
-------

The constant-gm core moves its 20 uA outputs from 12.75 uA (ss_cold, -36%) to 28.90 uA (ff_hot, +44%) at the crossings,
though they hold within 3% at the three sign-off corners. Its consumers were made to meet their budgets with that
spread, so the core was left as it is.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 44

   * - Block
     - Bench
     - Met at
     - Worst figure against its budget
   * - bias
     - ``benches/bias.sp``
     - 9 of 9
     - settles within 0.27 us (ss_cold) against 2 us
   * - ldo
     - ``benches/ldo.sp`` (real bias cell, 3 mA load, the VCO cell's bypass network)
     - 7 of 9
     - rejection at 10 MHz -25.1 dB (ff_hot) and -24.4 dB (ff_hot_rchigh) against -26 dB, not met. Everywhere
       else at least -26.3 dB at 10 MHz and -35.3 dB at DC, quiescent at most 0.570 mA, loop margin at least 60.4
       degrees at 0.5 and 6 mA, start-up at most 2.27 us from ldo_en, noise at most 19.6 nV/rtHz at 1 MHz
   * - bias and ldo start-up
     - ``common.startup`` with the VCO cell as load
     - 9 of 9
     - 4.28 us from bias_en and 2.28 us from ldo_en to vreg within 1% (ss_cold), against 4 us after the bias
   * - div2_cml, div2_tspc, div6_tspc
     - ``benches/divider.sp`` (real bias cell, tank behind 150 Ohm a side, fdiv into the PFD)
     - 9 of 9
     - divides by 24 and 8 at 1.9, 2.4 and 3.0 GHz from 300 mVpp at every condition; chain delay 959 ps at
       ss_cold; input capacitance moves at most 0.59 fF per volt of rail
   * - out_buffer
     - ``benches/out_buffer.sp`` (real bias cell, tank at 24 x fref, 200 fF)
     - 9 of 9
     - duty 48.90 to 51.55% at the lock swings (1.2 and 2.0 Vpp), edges 46.4 ps at ss_cold and 43.2 ps at ss_hot,
       at most 7.56 mW, input capacitance moves at most 0.75 fF per volt of rail
   * - vco
     - ``benches/vco.py`` (bias, LDO, coil, divider and buffer inputs)
     - 8 of 9
     - range and tail met everywhere: fmin at most 2.321 GHz, fmax at least 2.533 GHz, tail |Vds| 0.65 to 0.89 of
       Vdsat. Band overlap 8.9 MHz at ff_cold_rchigh against 10 MHz, not met (10.2 at ff_hot_rchigh, 11.7 at
       ss_hot). Local gain within 8% of the trim's gain only at ss_hot (7.1%), ss_hot_rclow (4.2%); 9.1% at
       ff_hot, 12.7% at ff_hot_rchigh, 16.4% at tt, 26.8% at ss_cold_rclow, 30.1% at ss_cold, 37.6% at ff_cold and
       42.9% at ff_cold_rchigh
   * - pfd
     - ``benches/pfd.sp``
     - 9 of 9
     - with the differential receivers: each receiver's delay moves by at most 2.91 ps between a 40 ps and a 0.5 ns
       edge against 3 ps. The reset pulse (158.2 to 287.4 ps) and dead-zone (at most 1.25 ps) figures were measured
       with the earlier inverter receivers and have not been restated for the present cell
   * - charge_pump
     - ``benches/charge_pump.sp``
     - 0 of 9
     - on the present cells, run at the nine conditions while the drivers were designed (not through
       ``make crossings``): net charge of coincident up and down pulses of 150 to 300 ps 2.41 to 4.57 fC against
       2 fC (4.57 fC at ss_cold_rclow). Up and down currents within 0.60% over 0.42 to 1.18 V and 9.49% over 0.27
       to 1.33 V; steering skew at most 15.0 ps; idle 2.18 to 2.21 mA
   * - pump with its detector
     - ``benches/pump.py`` at codes 10 to 15, 0.42, 0.8 and 1.18 V
     - 2 of 2 run (ss_cold, ff_hot)
     - net charge over the pump current, REF and fdiv aligned at the pins, at most 4.86 ps (ss_cold, code 10,
       0.42 V) and 2.95 ps (ff_hot, code 11, 0.8 V) against 7 ps. The four rc crossings have not been run
   * - whole loop
     - ``benches/loop.py``
     - 2 of 2 (ss_cold, ff_hot)
     - ss_cold: band 2 at 0.704 V, 4.04 ppm, 0.78 ps spread, +16.5 ps offset, 4.30 ps/us drift, model step error
       4.96%, 16.0 mW, 1624 CPU s. ff_hot: band 14 at 0.665 V, 1.15 ppm, 0.14 ps, 5.9 ps, -0.20 ps/us, 5.69%,
       27.2 mW, 1603 CPU s

The vco rows come from the vco bench of the sign-off corners (``signoff sim``) and from ``benches/crossing.py`` at
the crossings, on the schematic with its wire loads, before the cell was drawn. On the extracted and resized cell
(``benches/crossing.py`` now takes the vco from its extraction) the vco bench was run again at two crossings only.
At ff_cold_rchigh it gave fmin 2.098 GHz, fmax 2.551 GHz, a smallest overlap of 8.2 MHz (not met against 10 MHz),
tail |Vds| 0.78 to 0.93 of Vdsat and a local gain departure of 50.3%. At ss_cold it gave 2.096 and 2.542 GHz, 11.8 MHz,
0.68 to 0.84 and 32.7%. The other crossings have not been run on the extracted cell. Its local gain at the cold corners stays out of reach, because the varactor section whose diffusion
sits at VSS cannot place its C-V step below the nfet_01v8 threshold (see the design failures document,
Oscillator).

The whole loop ran on transistors with the extracted VCO at ss_cold and ff_hot, with the pump of lvt up switches and
the model on the pump's charge table, outside CI, before the receivers and the pump's drivers were rebuilt; it has
not been run at the crossings since. The spur bench was run at the sign-off corners only.

The output buffer gives no full-swing output from a 300 mVpp tank at the four ss conditions. No budget asks for
it, since the VCO swings 1.0 to 1.9 Vpp in lock, so the buffer was left as it is. The LDO's 10 MHz rejection at ff, 110 C
and 1.71 V stays listed in ``signoff/pending``. Its cause and the attempts are in the design failures document
(LDO and bias). The pushing_10m row itself is met with wide margin at the sign-off corners.
