Gaurel datasheet
================

Gaurel multiplies a 98 to 102 MHz reference by 24 into the 2.4 GS/s ADC's clock pin. The loop is a type II, third
order charge-pump PLL. The PFD compares the reference with fvco/24, the pump steers 34.5 uA x (16 + icp) into a passive
filter, and the filter's voltage tunes nfet varactors on a PMOS cross-coupled LC tank. A 4-bit MIM bank sets the band.
The tank runs from its own 1.35 V LDO, whose error amplifier and bypass series resistor keep the frequency flat against
the 1.8 V rail. Figures below are from simulations of the schematic netlists and of the VCO's extracted layout,
and each names its run.

Analog top ports (gaurel_analog)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.8 V rail within 5%
   * - VBG
     - in
     - 1.2 V from the chip's bandgap
   * - REF
     - in
     - reference, CMOS from a 50 Ohm source with 0.5 ns edges, 45 to 55% duty, 2 pF of pad
   * - CLKOUT
     - out
     - ADC clock into 200 fF
   * - ldo_en, bias_en, out_en
     - in
     - enables from the logic, active high
   * - band[3:0]
     - in
     - capacitor units switched into the tank, so band 0 is the highest band
   * - icp[3:0]
     - in
     - pump current 34.5 uA x (16 + icp)
   * - cal_en, cal_level[1:0]
     - in
     - hold vtune at 0.4 (00), 0.8 (01) or 1.2 V (10) through the replica buffer instead of the pump
   * - pfd_en, div_rst
     - in
     - close the loop, restart the dividers
   * - fdiv, fcnt
     - out
     - fvco/24 and fvco/8 to the logic

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Design
   * - vco
     - PMOS pair W 240u L 0.15 on a pfet_01v8_lvt tail of 90/0.35 whose gate sits at 0.15 V from the VBG string, so
       that it stays in triode (|Vds| 0.65 to 0.89 of Vdsat over the cycle), with 6 pF from the tail node to vreg.
       Five varactor sections a side (80, 13, 40, 46, 46 um at L 0.5) with diffusions at 0, 0.2, 0.4, 0.6 and 0.8 V,
       behind 1.35 pF MIM and 1.5 kOhm gate resistors. A binary MIM bank with switches driven from vreg, the fixed
       tank capacitor in two halves with swapped plates, and the LDO's 1 nF bypass in series with 10 Ohm. The cell
       is drawn (see Drawn VCO core), and every bench simulates its extraction.
   * - coil
     - SPICE pi model, 1 nH a side with the centre tap at VSS, Q 10 at 2.4 GHz. It stays outside the drawn cell.
   * - ldo
     - folded-cascode amplifier with NMOS inputs, an lvt PMOS source follower on the pass gate, two lvt pass devices of
       W 700u L 0.75, and a 1:8 resistive divider for 1.35 V.
   * - bias
     - constant-gm core with start-up and enable, 20 uA sinks, a (2/3) VBG/R sink for the pump, a ladder of 24 units
       on VBG for 0.4 and 0.8 V, and the top of a second VBG string (port ``vladder``) that the vco cell taps for
       its varactor and tail levels.
   * - charge_pump
     - current-steering pump of 31 sink units of 34.5 uA (W 60 L 4, so the current holds within 3% over vtune 0.42 to
       1.18 V), a matching amplifier that keeps the held up and down currents equal at vtune, and a two-stage replica
       buffer that also forces the calibration levels and sinks a full code-15 current. Three-stage switch drivers
       with cross-coupled keepers and a delayed turn-off bring the up and down switches on together, half-size
       dummies cancel the switches' gate charge, and 4 pF holds the dump node through a pulse. With ideal drive,
       coincident pulses leave 2.4 to 4.6 fC over the nine conditions, against the plan's 2 fC (open, see the design
       failures document, pump-real-path).
   * - loop_filter
     - 8 kOhm res_high_po, 47 pF MIM to the zero, 0.25 pF MIM on vtune. The varactors add 3.3 to 4.7 pF on vtune.
   * - pfd
     - nine-NAND tri-state PFD with mirrored reset detection and a reset path of 160 to 290 ps over corners. Each
       input has a differential receiver, two resistor-loaded lvt pairs against a mid-supply reference and a mirror
       converter, so that its delay moves by at most 2.91 ps between a 40 ps and a 0.5 ns edge at the nine conditions
       (PFD block bench); the receivers draw 0.47 to 0.83 mA. Their mismatch has not been run.
   * - div2_cml
     - AC-coupled CML divider with a preamp of gain 3, input common mode from VBG, and a CML-to-CMOS converter.
   * - div2_tspc, div6_tspc
     - TSPC divide-by-2, and divide-by-2 (fcnt) then divide-by-3 (fdiv), with reset.
   * - out_buffer
     - AC-coupled CML stage from VBG, self-biased CML-to-CMOS converters on both sides, and a tapered chain joined by
       cross-coupled pairs into 200 fF.

Drawn VCO core
--------------

The vco cell is drawn in Magic by ``layout/vco.tcl`` from the kit's device generators, and ``make layout`` builds
it. It is 366.5 x 686.7 um (0.252 mm2, vco.area_um2 = 2.517e5). The 1 nF bypass array takes 366.5 x 455.1 um at the
bottom, with the VBG ladder and its capacitors beside its top edge, and the core sits above it in about 145 x 232 um:
the PMOS pair drawn ABBA in one n-well on the tail node, the lvt tail in its own n-well on vreg, the varactor sections
and their coupling capacitors on either side, the bank's units from LSB to MSB below the pair, and every device in
its generator's guard ring. Only VSS taps the substrate. The coil stays a SPICE model outside the cell, so tank_p,
tank_n and VSS (its centre tap) are ports. The cell has zero DRC errors in Magic's full rules and the kit's KLayout
deck, and matches its schematic in LVS (113 devices, 10 ports), in the sign-off run of signoff/gaurel_vco.toml.

.. image:: layout_vco.png
   :width: 300

Every bench that holds the VCO simulates Magic's flat C-only extraction of this layout, with the fingers of each
device joined again into one instance (``layout/merge_fingers.py``), since one instance a finger made each bench
about four times slower. The joined netlist gave the same highest band as the one a finger within 0.1% on the tank
bench at tt. The sign-off checks that it matches the schematic and carries Magic's capacitance (20.2 pF of wiring,
18.4 pF of it inside the bypass array).

Extraction lowered the tank by 5.2 to 5.6% against the schematic with its estimated wire loads, well over the 2%
that the plan had left for it. The estimate counted 57 fF a side to ground, and missed the fringe and overlap
capacitance around each MIM on the tank (81 fF from tank_p to tank_n beside the fixed capacitors), the pair's finger
straps (68 fF to the tail) and the 43 fF that each varactor gate line carries to VSS. The fixed tank capacitors went
from 17.6 to 16.3 um, the coupling capacitors from 24.5 to 26 um and the bank's LSB from 7.46 to 7.6 um. The table
compares the vco bench on the schematic with wire loads (sign-off run of 2026-12-22, before the drawing) with the
same bench on the resized and extracted cell (clean-clone sign-off run of 2026-12-23, commit a392fdf, whose
oscillator runs step 6 ps where the schematic's stepped 4 ps). The local gain, already
outside its 8% budget on the schematic, moved further from the trim's gain, and stays listed as open.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - vco bench, schematic with wire loads then extracted and resized
     - tt
     - ss_hot
     - ff_cold
   * - lowest band's lowest frequency (GHz)
     - 2.194, 2.200
     - 2.083, 2.094
     - 2.321, 2.323
   * - highest band's highest frequency (GHz)
     - 2.666, 2.649
     - 2.533, 2.528
     - 2.810, 2.771
   * - smallest overlap of adjacent bands (MHz)
     - 12.9, 12.6
     - 11.7, 13.0
     - 13.6, 12.7
   * - gain of the bands that can lock, extracted only (MHz/V)
     - 49.8 to 53.6
     - 53.1 to 58.8
     - 44.4 to 48.0
   * - local gain's worst departure from the trim's gain (%)
     - 16.6, 21.3
     - 7.2, 11.3
     - 37.8, 47.1
   * - tail \|Vds\| over Vdsat across the cycle
     - 0.73 to 0.87, 0.77 to 0.90
     - 0.72 to 0.83, 0.74 to 0.86
     - 0.78 to 0.89, 0.83 to 0.93
   * - largest vtune capacitance (pF)
     - 3.83, 4.33
     - 4.16, 4.70
     - 3.52, 3.99
   * - vco bench CPU time (minutes)
     - 8.5, 10.5
     - 8.3, 10.1
     - 10.2, 14.2

Since then the vco bench in CI runs only its 48 trim runs (every band at 0.4, 0.8 and 1.2 V), in 4.1, 4.1 and
4.8 CPU minutes in the clean-clone run of ffc3c30, with the same band frequencies. The 20 mV pairs, the local gain,
the gate lag and the vtune capacitance come from ``make vco-gains``, which on 2026-12-24 gave the extracted figures
of the table again (21.25, 11.26 and 47.10% departure, 4.33, 4.70 and 3.99 pF).

The tank bench holds the extracted cell alone with its coil, vreg at 1.35 V and vtune at 0.4 V, and reads the
highest band (row tank_high_extracted, at least 2.45 GHz): 2.651 GHz at tt, 2.531 GHz at ss_hot and
2.772 GHz at ff_cold in the same sign-off run, against 2.667, 2.532 and 2.812 GHz for the schematic with its
wire loads before the drawing.

The push bench holds the extracted VCO on the schematic LDO and bias, with the divider and buffer inputs on the same
rail. The rows judge the magnitude of the output frequency's change per volt of the 1.8 V rail. The figures are from
the clean-clone sign-off run of 2026-12-24 (commit ffc3c30), whose oscillating runs step a fixed 2 ps (within 2% of
1 ps on every figure at tt) and took 10.0, 9.5 and 9.7 CPU minutes. DC and 10 MHz come from transients, and 100 kHz and
1 MHz are estimates, not bounds, from the LDO's ``.ac`` rail-to-vreg transfer times the VCO's pushing from vreg, plus
the rail's direct paths. On an earlier design the 1 MHz transient at tt read 1.52 MHz/V where the estimate gave
1.42. The bench runs only the band nearest 24 x fref and its neighbours to find its preset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Push bench, extracted VCO
     - tt
     - ss_hot
     - ff_cold
   * - pushing at DC (MHz/V, at most 3, stretch 1.5)
     - 0.49
     - 0.41
     - 0.45
   * - pushing at 100 kHz, estimate (MHz/V, at most 5)
     - 0.34
     - 0.31
     - 0.40
   * - pushing at 1 MHz, estimate (MHz/V, at most 5)
     - 0.64
     - 0.49
     - 0.78
   * - pushing at 10 MHz (MHz/V, at most 5)
     - 1.10
     - 0.99
     - 0.93
   * - VCO pushing from vreg, preset band (MHz/V)
     - 26.3
     - 10.6
     - 39.9
   * - LDO loop phase margin at 0.5 and 6 mA (degrees)
     - 71.9, 68.0
     - 70.5, 71.4
     - 73.6, 65.4

Extraction raised the VCO's own pushing from vreg (8.5, 3.0 and 24.5 MHz/V on the schematic with its wire loads),
and the LDO's rejection keeps the rail's pushing below 1.1 MHz/V at every frequency.

Noise
-----

ngspice has no periodic noise analysis, so the jitter is an estimate from simulated sensitivities and device noise,
not a simulation of noise. The noise bench finds the band and vtune that put the extracted VCO on 2.4 GHz, kicks
the tank with 20 charges of 20 fC at spread phases in one transient, started from a balanced operating point
with a 1.7 pC kick, to get the impulse sensitivity, and runs
``.noise`` at 12 points of the cycle with the tank's state held to get each device's noise current there. The phase
noise of the free-running oscillator follows Hajimiri and Lee. The LDO's output noise (from ``.noise`` with the
VCO's supply load) is turned into frequency noise by the VCO's pushing from vreg. The pump's on-state noise is
folded by its switching window (the 209 ps reset pulse), and the PFD receivers' timing noise and the filter
resistor's thermal noise are added. Each source is then shaped by the linear loop at the pump code that the trim
would choose, and the sum is integrated from 10 kHz to 50 MHz (``model/noise_budget.py``).

The figures below are from the noise bench at tt in the clean-clone sign-off run of 2026-12-24, commit ffc3c30
(extracted VCO, schematic for every other block). The loop there sits on band 7 at vtune 0.930 V, with
48.6 MHz/V, pump code 12 (881 uA), a crossover of 1.98 MHz and 55.8 degrees of margin.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - jitter, 10 kHz to 50 MHz (ps rms)
     - share of the variance (%)
   * - PFD receivers
     - 0.147
     - 55.5
   * - charge pump
     - 0.110
     - 30.9
   * - VCO (its devices, the coil, the divider and buffer inputs)
     - 0.061
     - 9.4
   * - filter resistor
     - 0.031
     - 2.5
   * - LDO through the pushing from vreg (25.8 MHz/V)
     - 0.026
     - 1.8
   * - total (row jitter, at most 1.5 ps, stretch 1.2 ps)
     - 0.198
     -

The free-running VCO with its LDO reaches -123.6 dBc/Hz at 1 MHz, against the plan's -115 dBc/Hz.

.. image:: phase_noise_tt.png
   :width: 500

The PFD's differential receivers, rebuilt for equal delay on slow and fast edges, now give the largest share.
The pump follows, through the sink mirror's 60/4 reference device, whose flicker the mirror ratio multiplies.
Not in the estimate: the reference's own noise, the dividers' noise, the frequency modulation from noise on the
varactor diffusion levels and gate resistors, and the PFD's stages after each receiver's first inverter.

Loop
----

The pump's unit is 34.5 uA, so the 16 codes span 552 to 1070 uA, and the filter is R = 8 kOhm, C1 = 47 pF and a drawn
C2 of 0.25 pF. The varactors add 3.3 to 4.7 pF on vtune behind their gate resistors (vco bench, extracted). The gain trim holds
Icp x K near 40.7 mA MHz/V, which centres the loop on 2.0 MHz over the 38 to 74 MHz/V that the bands can show.

The model bench measures the blocks on transistors at its corner (vtune capacitance, pump current per code and over
vtune from 0.1 to 1.7 V, divider delay, PFD reset and its delay from the pins to the pump, bias and LDO start-up),
and the net charge per reference cycle into the filter, its own output and the varactors against the width between
REF and fdiv and the starting vtune, through the detector as the loop drives it (REF from its 50 Ohm source with
0.5 ns edges and the 2 pF pad, fdiv from the divider's output stage, aligned at the pins). That charge table is
measured at every code that the sweep picks, after a first pass that finds them, and a closed loop on a code
without its own table is an assertion. It runs the real-number model with the logic from reset at every reference from 98 to 102 MHz in 50 kHz
steps and at the references whose targets fall midway between bands, and reads the crossover and margin of the
linear loop at the lock point that the logic reached, with the code that its trim chose and the pump's gain taken
from the charge table's slope over +/-20 ps there. Any assertion in these runs fails the bench. It prints the largest settled offset of the sweep
(``static_offset_worst_ps``, judged by lock_offset_sweep) and the share of it that the detector and pump give with
REF and fdiv aligned (``pump_detector_offset_ps``). It then steps the
reference by 2% either way once locked, which must set lost; only ss_hot's step down, listed in the pending list,
may relock without it. It measures the oscillator only where the model reads
it: every band at the search level, the bands that can lock at 0.4, 0.8 and 1.2 V, and the vco bench's grid points
around each run's trim levels and lock point (over the local gain's 20 mV), adding points and running again until
a pass reads nothing new (98 to 117 oscillator runs). The figures below are from that bench in the clean-clone
CI run of 2026-12-24 (model fitted to block runs on transistors, the VCO extracted).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - crossover after trim (MHz)
     - 1.944 to 2.251
     - 1.670 to 2.161
     - 1.900 to 2.555 (not met, 2.5)
   * - phase margin, lowest (degrees)
     - 54.4
     - 51.4
     - 55.5
   * - cold start to within 100 ppm, worst (us)
     - 45.5
     - 45.6
     - 45.9
   * - reference spur (dBc)
     - -88.1
     - -87.4
     - -87.9
   * - largest settled offset over the sweep (ps)
     - 1.15
     - 2.03
     - 1.86
   * - its detector and pump share, REF and fdiv aligned (ps)
     - 1.07
     - 1.90
     - 1.73
   * - local gain's departure from the full chord at the lock points (%)
     - 13.5
     - 5.9
     - 28.2
   * - 2% reference step up, down: lost set
     - yes, yes
     - yes, no (relocks at 1.480 V)
     - yes, yes
   * - CPU time of the bench (minutes)
     - 19.6
     - 18.0
     - 22.2

The highest crossover at ff_cold, 2.555 MHz at 101.50 MHz (band 11, code 15, 0.733 V), lies on the top code of the
trim, where the local gain is above the chord that the trim reads; it stays listed in the pending list until the
trim has codes to spare. The trim constant is 2970 because, on the earlier detector, band search put the lowest
crossovers near 1.12 V, where the detector and pump delivered 0.6 to 0.65 of their held-output current per ps into
the real vtune load (0.83 at 0.8 V).

The loop bench runs the whole loop on transistors with the extracted VCO at every corner, at the lock point that
the logic picks. It first runs the model with the RTL at the corner's reference on the oscillator points that band
search and the gain trim read (every band at the search level, then the trim levels and the grid points around the
lock point, until a pass reads nothing new), and takes the band, pump code and lock point that the logic reaches.
The transistor loop starts on that band and code at the vtune that puts the tank on 24 x fref, with the reference
edge 0.5 ns ahead of the divider's. The loop deck's 10 ps step reads the tank about 0.16% slow at tt, so the run's
reference is set from the band's curve at that step, which puts the settled loop on the logic's own lock point
(band 7, code 12, 0.933 V at tt, reference 99.84 MHz). It settles for 1.1 us at tt, 1.2 us at ss_hot and
1.15 us at ff_cold and then runs 20 judged cycles. By then the filter zero's decay is all that still moves, so we fit
a decay at R C1 to the last 40 cycles, and the bench fails if what the fit leaves drifts by more than 1 ps across the
judged cycles. The tail decays with at most R C1, so the settled offset lies between the judged mean and the mean
plus R C1 times its slope, and the fitted decay's end lies beyond it. lock_offset judges the largest magnitude of
the three (``offset_trend_end_ps`` and ``offset_tail_end_ps``). On earlier 1.65 to 2.5 us runs at tt and ss_hot cut at
these times, the judged figure lay 1 to 4 ps beyond where the runs settled, always on the far side from zero. The model then runs in manual mode from the same start, with vtune taken as the
mean over the last 3.5 ns before the first compared edge, and the two phase-error trajectories are compared.
``make loop`` runs the bench at tt and draws the lock transient and the step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loop bench, clean-clone sign-off run of 2026-12-24, commit ffc3c30
     - tt
     - ss_hot
     - ff_cold
   * - logic's band, pump code and lock point (V)
     - 7, 12, 0.933
     - 2, 10, 0.611
     - 14, 15, 1.025
   * - output frequency error, last 20 cycles (ppm)
     - 11.37
     - 12.37
     - 1.25
   * - reference-to-feedback spread, last 20 cycles (ps)
     - 2.32
     - 2.34
     - 0.10
   * - mean reference-to-feedback offset, last 20 cycles (ps)
     - -0.95
     - -4.44
     - 0.76
   * - judged offset, the largest of mean, trend's end and fitted tail's end (ps)
     - 3.87
     - 4.44
     - 1.05
   * - drift across the judged cycles, whole and about the fitted tail (ps)
     - 2.55, 0.35
     - 2.45, -0.29
     - 0.06, -0.17
   * - settling within 5 ps of the judged mean (us)
     - 0.91
     - 1.03
     - 0.77
   * - undershoot of the 0.5 ns step (ps)
     - 105
     - 95
     - 108
   * - model against the whole loop, largest difference (% of the start)
     - 3.74
     - 8.64
     - 1.70
   * - power from the 1.8 V rail (mW)
     - 24.5
     - 21.2
     - 29.5
   * - CPU time of the bench (minutes)
     - 35.9
     - 33.0
     - 39.8

Every column comes from that run. The model delivers the pump's measured charge per reference cycle, and the loop
deck runs on KLU, which gave the same time points as Sparse in 0.7 to 0.8 of the time.

Logic (gaurel_ctrl)
-------------------

The logic runs on the reference clock and talks to the host through an APB slave with 4-bit addresses and 8-bit
data. After ``CTRL.start`` it enables the bias, waits for it, enables the LDO and waits for vreg, with every wait
counted in cycles of a 102 MHz reference. It then searches the 16 bands with vtune held at 0.8 V, measures the chosen
band's gain between 0.4 and 1.2 V, sets the pump code from that gain and closes the loop. Lock is declared after four
256-cycle windows within one count of 1536, and lost when the counts of the last four windows drift by two or more.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Address
     - Register
     - Contents
   * - 0x0
     - CTRL
     - bit 0 start (clears itself), 1 manual mode, 2 recalibrate on loss of lock, 3 power-down, 4 half-chord trim
   * - 0x1
     - STATUS
     - bit 0 lock, 1 lost (sticky, write 1 to clear), 2 calibration done, 3 calibration failed, 6:4 failure code,
       7 busy
   * - 0x2
     - BAND
     - selected band, written by the host in manual mode
   * - 0x3
     - ICP
     - pump code, written by the host in manual mode
   * - 0x4, 0x5
     - GAIN
     - count difference of the gain trim, low and high byte
   * - 0x6, 0x7
     - COUNT
     - last 256-cycle frequency count, low and high byte

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Failure
   * - 1
     - the target lies above the highest band (band 0 still counts low)
   * - 2
     - the target lies below the lowest band (band 15 still counts high)
   * - 3
     - the band's gain lies under the trim's range
   * - 4
     - the band's gain lies over the trim's range

After a failure the loop stays open with vtune held at 0.8 V. In manual mode a start runs the bias and LDO waits and
then closes the loop on the codes written to BAND and ICP, with no search or trim. With automatic recalibration set,
a loss of lock starts the band search again. The band search counts both edges of fcnt (fvco/8), so a reference
cycle at lock holds 6 counts. Its first three binary steps count 64 cycles, and the last step and the checks of the
neighbouring bands count 256 cycles, until no neighbour lies nearer 1536. Each count waits 32 cycles after a band or
level change. The gain trim counts 1024 cycles at 0.4 and at 1.2 V (or over the half of that range that brackets the
predicted lock point, when CTRL bit 4 is set) and sets icp = round(2970 / D) - 16, clamped to 0 to 15, where D is the
count difference. The fcnt counters are 4 bits wide and Gray-coded in a second register stage, and the reference
domain samples them through two-flop synchronisers on its falling edge and adds each cycle's advance.

The logic (about 1,850 cells of sky130_fd_sc_hd) is placed and routed by the stock OpenROAD flow through
``flow/flow.py`` and its configuration, and timed after routing at the ss_100C_1v60 and ff_n40C_1v95 Liberty
corners with a 5% derate, early and late. REF is constrained at 102 MHz, and paths between its two edges carry 5% of
the period as uncertainty for the 45 to 55% duty. The fcnt domain is timed at 2.5 ns. OpenSTA has no bus skew check,
so every bit of both Gray buses must reach its first synchroniser stage between 0.1 and 1.35 ns after its fcnt
edge. That bounds their spread to about 1.1 ns, under half an fcnt period, and the routed bits spread by 0.23 ns at
the slow corner and 0.08 ns at the fast one. A window tight enough to prove the 0.82 ns of Tref/12 could not be met,
because the capture flop's setup alone is 0.40 ns at the slow corner. Synthesis merges Gray bit 0 with counter
bit 1, since both take the same next value, which makes it the slowest bit of the bus (0.83 ns at the slow corner).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Flow bench (``signoff sim signoff/gaurel.toml flow``)
     - slow
     - fast
   * - worst setup slack (ns)
     - 0.120
     - 1.007
   * - worst hold slack (ns)
     - 0.349
     - 0.030

The routed layout has no detailed-route or antenna violations, and the run takes about 3.5 CPU minutes.

Bring-up code
-------------

The bring-up code in ``sw/`` is plain C99 and reaches the part through three calls that the board provides. It
powers the PLL down, starts it, waits for calibration and then for lock, and returns one outcome together with the
registers that it read. A host calls ``gaurel_bring_up`` with settings from ``gaurel_default_settings``, changed where
it needs manual codes, automatic recalibration or the half-chord trim.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Does
   * - ``gaurel_platform_write(address, value)``
     - one APB write, 4-bit address, 8-bit data
   * - ``gaurel_platform_read(address)``
     - one APB read, returns the byte
   * - ``gaurel_platform_wait(microseconds)``
     - waits on the host's own timer

The driver makes these accesses in order.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Access
   * - 1
     - CTRL is written 0x08 (power-down) and read back, and must read 0x08
   * - 2
     - STATUS is written 0x02, which clears lost
   * - 3
     - in manual mode only, CTRL is written 0x02 and then BAND and ICP, because the two take a write only while the
       manual bit is set
   * - 4
     - CTRL is written 0x01 with 0x02 (manual), 0x04 (recalibration) or 0x10 (half chord) as set, and a read of CTRL
       must return the same value without bit 0
   * - 5
     - STATUS is read every 1 us until bit 2 (done) or bit 3 (failed), for up to 100 us
   * - 6
     - STATUS is read every 1 us until bit 0 (lock) or bit 3, for up to 50 us
   * - 7
     - BAND, ICP, GAIN (0x4, 0x5) and COUNT (0x6, 0x7) are read into the report

The budgets count the waits only, not the bus time between them.

.. list-table::
   :header-rows: 1
   :widths: 34 8 58

   * - Outcome
     - Value
     - Meaning
   * - ``GAUREL_LOCKED``
     - 0
     - the lock bit is set
   * - ``GAUREL_CALIBRATION_FAILED``
     - 1
     - STATUS bit 3 is set, with the logic's failure code (1 to 4) in ``failure_code``
   * - ``GAUREL_CALIBRATION_TIMEOUT``
     - 2
     - neither done nor failed within the calibration budget
   * - ``GAUREL_LOCK_TIMEOUT``
     - 3
     - calibrated, but no lock within the lock budget
   * - ``GAUREL_CONTROL_MISMATCH``
     - 4
     - CTRL read back differs from what was written
   * - ``GAUREL_BAD_SETTINGS``
     - 5
     - band or code above 15, or a poll interval of 0, and the bus is not touched

The driver bench runs this code as the APB master of the real-number model with the RTL under Verilator. Each
step, the SystemVerilog top calls the bridge, which replays the driver from the start against the answers it already
has and stops it at its first new call, so the C side and the simulation move in lock step without threads. The
bench runs on the three VCO tables committed for the logic bench (nominal, cold and hot formula tables), since no
corner bears on the cycle-based model. At 98, 100 and 102 MHz every bring-up locked on the expected band (12, 10 or 8,
pump code 5 or 6), and the lock still held 10 us after the driver returned. The driver waited 40 to 44 us for
calibration and 12 to 13 us for lock, and the lock bit came 53.4 to 57.3 us after reset. At 80 MHz it reported a
calibration failure with code 2 after 24 us, and at 120 MHz code 1 after 16 us, on every table. A 20 us calibration
budget was reported as a calibration time-out, and manual band 0 at 98 MHz as a lock time-out after 30 us. These
figures are from ``signoff sim signoff/gaurel.toml driver`` (17 cases, 0 failures, 30 CPU seconds with the build).
