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

``preset-range``
   The loop bench at ss_hot and ff_cold stopped before closing the loop, because its preset searched vtune only from
   0.6 to 1.0 V and the lock points lie at 0.51 V (ss_hot, band 0) and 0.87 to 1.2 V (ff_cold, band 15). The preset
   now measures the chosen band over the pump's whole range, 0.35 to 1.3 V. Run: loop bench at ss_hot and ff_cold.

``initial-phase``
   The first loop runs started 150 ps from lock instead of 500 ps, because the reference's mid-edge at the pad comes
   0.35 ns after its source starts (half the 0.5 ns edge and the 50 Ohm and 2 pF pad). The bench now places the
   source that much earlier and prints the phase error it measures at the first compared edge (502.6 ps at every
   corner). Run: loop bench.

``open-loop-pass``
   A loop preset on frequency passed the frequency and spread rows with the detector idle (pfd_en held low at tt
   for 290 ns: 36 ppm and 6.9 ps, with the mean offset still 279 ps). The bench now prints the mean offset over the
   judged cycles (``static_offset_ps``) and the time after which the offset stays within 5 ps of it. Run: loop bench
   at tt, and the measurement's tests on an open-loop waveform.

``run-length``
   At 2 us and an 8 ps step the loop bench took 26.7 to 31.4 CPU minutes a corner. The run now stops 20 reference
   cycles after each corner's measured settling (1.0 us at tt and ff_cold, 1.2 us at ss_hot) with a 10 ps step. At
   10 ps the trapezoidal rule reads the tank 0.19% low, so the preset's oscillator points run at the same step and
   every preset vtune moved (0.929 to 0.907 V at tt). ff_cold took 21.6 minutes in a run outside CI and 19.0 in the
   sign-off run. Runs: loop bench at each corner.

``loop-tail``
   With settling times of 1.0 us at tt and ff_cold and 1.2 us at ss_hot, the judged window of the whole loop on
   transistors still drifted by 2.8 ps at tt and 3.4 ps at ss_hot, so the spread and the mean offset measured drift
   rather than ripple. The offset enters 5 ps of its final value by about 1.4 us but keeps creeping with the tail of
   the filter's zero. The bench now fits a line to the offsets of the 20 judged cycles, prints its slope
   (``offset_drift_ps_per_us``) and fails if the drift across the window exceeds 1 ps, a fifth of the spread row.
   From 2 us runs at each corner, every later window stays within 1 ps from 1.43 us at tt, 1.67 us at ss_hot and
   0.83 us at ff_cold, so the runs settle for 1.45, 1.7 and 0.9 us. Runs: loop bench at each corner, outside CI.

``pump-offset``
   With the pump of long sink units the closed loop settled to a mean offset of 85 ps at tt, 62 ps at ss_hot and
   62 ps at ff_cold, against 20 ps, while the frequency and spread rows still passed. The same tree with the
   earlier pump gave 2.0 ps, which placed the fault in the pump's charge per pulse away from 0.8 V (see
   ``pump-drain-dip``). Runs: loop bench at each corner, and a diagnosis run at tt with the earlier pump netlist.

``model-start``
   With the pump of long sink units, the model's phase step departed from the transistors' by 23.8% of the start
   at tt, 32.8% at ss_hot and 33.2% at ff_cold, against 20%. The transistors take 9, 17, 23 and 28 ps off the 502 ps start in the first four cycles
   where the model takes 30 to 40 ps a cycle, because the varactors sit behind their gate resistors and the pump
   first sees only C2 and its own drain, so vtune swings 0.3 V during the first pulses. The comparison was tried with
   the 20 mV pair alone (28.8% at ss_hot), with points every 50 mV around the start (26.2%), and with the measured
   block figures. The model now puts the varactors behind their measured series resistance (675 to 921 Ohm) with the
   pump's own output capacitance, and with the cascoded pump the sign-off run gives 7.8% at tt, 29.7% at ss_hot and
   21.5% at ff_cold. A 0.5 ns pulse into that load delivers only 0.39 to 0.53 of the charge it gives into a held
   output, which the model does not carry yet. Runs: loop bench at each corner, and the model alone against the
   recorded transistor runs. With the drawn VCO and the split run, the sign-off run of 2026-12-23 gave 12.8% at tt,
   34.6% at ss_hot and 11.6% at ff_cold against the stand-in settling run. Against the whole loop on transistors,
   with the model started from vtune's mean over the last 3.5 ns, the loop bench gives 12.5% at tt, 33.9% at ss_hot
   and 11.7% at ff_cold (loop bench at each corner, outside CI). The model now delivers the net charge per
   reference cycle that the pump bench measures on transistors into the filter, the pump's own output and the
   varactors behind their resistance, against the width between REF and fdiv and the starting vtune. On the earlier
   pump the loop bench then gave 3.0% at tt and 4.6% at ss_hot (loop bench at tt and ss_hot, outside CI).

``lock-point-choice``
   The lock rows passed at every corner while judging a lock point that the logic never picks. The loop bench
   started from the band whose 0.8 V frequency lay nearest 24 x fref with pump code 8, where the logic at ss_hot
   picks codes 10 and 11 and, with band search's slow-band bias, puts many lock points above 0.8 V, where the pump
   and detector are least matched. The whole loop on transistors at two of the logic's own points settled at
   +23.56 ps (100.80 MHz, band 2, code 10) and +23.23 ps (99.50 MHz, band 3, code 11), and the model's sweep at
   ss_hot settled at up to 30.4 ps, against 20 ps. The loop bench now picks its band and code with the model and
   the RTL on the oscillator points that band search and the trim read, and the model bench prints the worst
   settled offset of its sweep. Runs: whole loop at the two points on transistors and the model bench at ss_hot.

``charge-table-code``
   The model's charge table was measured at code 8 and served every other code with its widths scaled by the held
   currents, which also scaled the zero-width charge that sets the static offset. With a table measured at each code
   that the sweep picks, the worst settled offset at ss_hot read 33.0 ps (code 10, 1.109 V) where the scaled table
   gave 30.4 ps. The model bench now measures a table at every code that its sweep picks, and a closed loop on a code
   without its own table raises the model's ``charge_table_missing``. Run: model bench at ss_hot, both ways.

``loop-step-lock-point``
   Started at the logic's band and code, the transient at the loop's 10 ps step settled 74 mV below the logic's lock
   point at tt (0.853 V against 0.927 V), because the trapezoidal rule reads the tank about 0.19% slow at that step.
   The loop bench now sets the transient's reference from the band's curve at the loop's step, 0.16% below the
   corner's at tt, so that the loop settles at the logic's own lock point. Run: loop bench's first 0.4 us at tt.

``offset-trend``
   The loop bench accepted a judged window whose offset drifted by up to 1 ps across its 20 cycles, about 5 ps/us,
   while the tail of the filter zero still had R C1 (0.38 to 0.48 us) of that slope to go, so ss_hot would have
   settled 2.1 ps above its judged mean. Running until that slope times R C1 fell within 1 ps would have taken
   2.0 us at ss_hot. The tail decays with at most R C1, so the settled offset lies between the judged mean and the
   mean plus R C1 times its slope, and the bench now judges the larger magnitude of the two. At ss_hot, judged from
   1.8 us, that bound read 0.93 ps where the run settled at 0.07 ps by 2.4 us. Runs: 2.4 us runs of the loop bench at
   each corner, outside CI.

``loop-cost``
   Run until its drift fell within 1 ps across the judged cycles (1.45 to 1.8 us), the loop bench took 36 CPU
   minutes at tt alone, and in the clean-clone run of 4c9255c it had not finished after 50 minutes at a load of 14 to
   15 on 8 cores. The tail then left is the filter zero's decay, so the bench now fits a decay at R C1 over the last
   40 cycles, judges the largest of the judged mean, the trend's end and the fitted decay's end, and needs what the
   fit leaves to drift by at most 1 ps across the judged cycles. It settles for 1.1 us at tt, 1.2 us at ss_hot and
   1.15 us at ff_cold. On 1.65 to 2.5 us runs of tt and ss_hot cut at those times, the judged figure lay 1 to 4 ps
   beyond where the runs settled, the mean itself at ss_hot. With the other benches' design runs beside it (load 5 to 13) it took 39.3, 39.7
   and 46.4 CPU minutes at tt, ss_hot and ff_cold, so it is still over its share. Runs: loop bench at each corner.

``closing-dip``
   The reference sweep fired the model's vtune_out_of_range assertion at ss_hot 98.30 MHz (band 5, lock point
   0.540 V) and ff_cold 99.80 MHz (band 13, 0.601 V). The dividers restart as the loop closes, so the reference
   leads by their delay plus up to one tank cycle (0.75 to 1.29 ns at ss_hot), and the first pulses pull vtune about
   0.5 V below 0.8 V. A low lock point adds to that. Parking vtune at the level nearest the lock point made it worse
   (0.07 V), because the phase step pulls down from any start. Band search now takes a slow band's count error 4
   counts larger, so a target near the middle of two bands goes to the faster band, whose lock point lies above
   0.8 V. The lowest vtune after closing is then 0.303 V at ss_hot, 0.342 V at tt and 0.379 V at ff_cold. Run: model
   bench at each corner.

``pair-spiceinit``
   The first +/-100 ps pair ran its decks in subfolders that lacked the run folder's ngspice start-up file. The
   oscillator's start-up then took other steps, and the divider's first edge moved by one tank cycle (6.028 to
   5.634 ns at tt), so the pair started at -298 and -498 ps. Every deck of the pair now runs in the corner's own
   folder. Run: pair bench at tt.

``bypass-resistor``
   With 15 Ohm in series with the 1 nF bypass, the LDO kept only 58.7 degrees at ff_cold and 6 mA, and 20 Ohm gave
   40 degrees, because at 6 mA the loop crosses at 30 to 50 MHz where its gain flattens at the resistor. The VCO cell
   now has 12 resistors in parallel, 10 Ohm. Run: LDO block bench at ff_cold (schematic).

Oscillator
----------

``pair-threshold``
   A pfet_01v8 pair of W 30u barely conducted with the tank at 0 V (28 uA), since |Vth| is about 0.7 V at L 0.15 and
   1 V at L 0.25 and above. The pair is now W 240u at L 0.15. Run: VCO block bench at tt.

``tank-tuning``
   The first tank ran at 6.5 GHz, because the devices put only 0.3 pF across it against the 2.2 pF that 2 nH needs.
   A fixed 1.42 pF MIM was added. Run: VCO block bench at tt.

``start-up-margin``
   Oscillation died at band 0 at tt and at bands 13 to 15 at ss_hot with a narrower pair, because the coil's parallel
   resistance falls with frequency and gm Rp / 2 fell below 1. Fixed by the W 240u pair. Run: VCO block bench.

``bypass-width``
   One nfet of W 12000u as the bypass capacitor has no model bin (the bins stop near 1010 um). It is now 13 devices of
   W 1000u L 10u, 1.01 nF. Run: VCO block bench.

``tail-saturation``
   With its gate at v035 the tail sat in saturation at Vsg = vreg - 0.35 V and pushed the tank by 73 MHz/V from vreg.
   The tail gate is now at VSS, in triode. Run: VCO block bench at tt.

``corner-coverage``
   The planned 2.26 to 2.60 GHz at tt left ff_cold's lowest band at 2.398 GHz, because MIM at 11% moves the tank by
   5.5%. The tt span is now 2.21 to 2.60 GHz, so the top band steps are 28 MHz, above the 23 MHz budget. Run: VCO
   block bench at ff_cold and ss_hot.

``real-tank-loads``
   With the divider and output buffer in place of the 100 fF a side that the VCO bench had assumed, the tank ran about
   25 MHz higher, and ff_cold's lowest band reached only 2.356 GHz at vtune 1.3 V against the 2.352 GHz that a 98 MHz
   reference needs. The fixed tank capacitor went from 1.42 to 1.47 pF, so ff_cold's lowest band reaches 2.337 GHz
   and ss_hot's highest 2.456 GHz. Run: loop and vco benches at ff_cold (schematic).

``band-switch-rail``
   The bank switches' gates sat at the band bits' 1.8 V logic level, so a 10 MHz rail ripple pushed the tank by 5.0
   MHz/V at ff_cold with vreg held, around the LDO. Each gate now comes from two inverters on vreg, and the bank
   nodes of a switched-in unit are tied to VSS so that the lower gate drive keeps its Q (31 at tt). The same path
   now gives 0.27 MHz/V. Run: VCO block bench with vreg held, ff_cold and ss_hot.

``gate-lag``
   With 2.5 kOhm gate resistors the varactor lag at 2 MHz was 3.3 degrees at ss_hot. They are now 2 kOhm.

``local-gain``
   The local gain departed from its 0.4 to 1.2 V chord by 25 to 33%, because the two varactor sections' C-V steps
   were only 0.43 V apart (near 0.5 and 0.93 V). Five sections a side now have their diffusions at 0, 0.2, 0.4, 0.6
   and 0.8 V. Attempts: five equal sections gave -41 to +18% at tt and -67 to +29% at ff_cold. Larger coupling
   capacitors for more gate swing did no better at the low end. A heavier section at VSS with levels up to 0.8 V
   gave 25 to 40% at tt and 43 to 58% at ff_cold, and a fit over nine single-section probe runs found nothing under
   about 39% at the worst corner. The chosen weights (80, 13, 40, 46, 46 um at L 0.5) give 16.4% at tt, 7.1% at
   ss_hot and 37.6% at ff_cold against 8%. The lowest step cannot move below the nfet_01v8 threshold with its
   diffusion at VSS (C-V midpoint 0.56 V at ff_cold), so the gain at 0.44 V stays 20 to 40% under the chord at tt
   and cold. Open in ``signoff/pending``. Runs: vco bench at each corner (schematic).

``tail-triode``
   With its gate at VSS the pfet_01v8 tail ran at 0.98 to 1.20 of Vdsat at tt, in saturation while the tank swung. A
   VBG-referred gate on the same device could not hold the ratio, because its Vdsat moved by a factor of 2 between
   ss_hot and ff_cold with the threshold. The tail is now a pfet_01v8_lvt of 90/0.35 with its gate at 0.15 V from
   the VBG string and 6 pF from its drain to vreg. The ratio stays 0.65 to 0.89 at every corner and crossing run, and
   the VCO's own pushing from vreg fell from 55.5 to 8.5 MHz/V at tt. Runs: vco and push benches.

``extraction-room``
   The top band reached 2.456 GHz at ss_hot, with no room for the 2% that extraction may take. The MIM bottom plates
   (37 fF a side, from area and perimeter with the kit's metal 3 to substrate figures), 20 fF of routing a side and
   50 fF on vtune are now in the schematic. The fixed capacitor shrank and the bank grew by 1.21, so the top band
   reaches 2.533 GHz at ss_hot and the bottom 2.321 GHz at ff_cold. Run: vco bench at each corner and crossing.

``ladder-ports``
   New tap ports on the bias and vco cells would have broken every deck that connects them by position. The bias
   cell's tenth port carries the top of a second string on VBG instead (eight 25 kOhm units in the bias cell, sixteen
   in the vco cell), whose taps give 0.15, 0.2, 0.4, 0.6 and 0.8 V as fixed fractions of VBG.

``vtune-load``
   The range asked for about 55 MHz/V at 2.4 GHz, so the varactors now put 2.9 to 4.2 pF on vtune against the 2.4 to
   3.2 pF that the loop was planned with. The model takes the measured figure from the vco bench at each corner.

LDO and bias
------------

``lvt-analog-pmos``
   pfet_01v8 has |Vth| near 1.0 V at L 0.5 and above, so the bias diodes needed 1.5 V and the pass device would not
   turn on at 1.71 V. The analog PMOS devices are pfet_01v8_lvt. Run: LDO and bias block benches at ss_hot.

``pass-width``
   One pass device of W 1600u has no model bin. It is two devices of W 700u L 0.75. Run: LDO block bench.

``ldo-oscillation``
   The first LDO loop crossed at 90 to 100 MHz with 195 degrees of lag, since 1 nF against 30 to 40 mS of pass gm
   leaves a high crossover. An 18 kOhm and 50 pF network on the amplifier output, and an 8.4 kOhm and 0.8 pF branch
   that cuts the gain above 24 MHz, give 64 to 77 degrees. Run: LDO block bench at every corner.

``ldo-noise``
   Output noise was 37 nV/rtHz at 1 MHz, from the bias cell's noise through the follower's current-source load and
   from input-pair flicker. The follower load is now a resistor and the input pair W 160u L 2u (14 nV/rtHz at tt).

``loop-gain-method``
   Reading loop gain as fb/VBG overstated the 6 mA margin by about 10 degrees, since only the fb input passes the
   amplifier's mirror pole. The LDO bench injects in series at the vreg pin. Run: LDO block bench.

``cold-headroom``
   At ss, -40 C and 1.71 V, vreg fell to 1.328 V with -17 dB DC rejection, because an L 1 pass device needed 0.95 V of
   gate drive. The pass device is now L 0.75 with a wider follower.

``vbg-over-r``
   The first VBG/R loop, an NMOS-input amplifier at 0.4 V, had no tail headroom and started at zero current. It now
   holds v08 across 40 kOhm with an lvt-input amplifier and a PMOS source, so ib_cp is (2/3) VBG/R.

``hot-fast-rejection``
   At ff, 110 C and 1.71 V the LDO's rejection at 10 MHz is -24.3 dB against -26 dB, because vreg sits at 1.37 V
   there and the pass device runs 0.34 V from the rail, near its Vdsat, while the follower's resistor load carries
   little current and the gate pole is lowest. Attempts: four cascode and sizing changes broke the slow, cold case. A
   third 700 um pass device gained 0.6 dB but took the 6 mA crossover past the bypass zero (42 degrees at
   ff_cold_rchigh). A smaller follower resistor was worse. More loop gain at 10 MHz (0.5 pF in the amplifier)
   met ff_hot at -26.08 dB but left 47 degrees at ff_cold_rchigh. Best: -25.1 dB at ff_hot and -24.4 dB at
   ff_hot_rchigh. Not fixed, and open in ``signoff/pending``. Runs: LDO block bench at the crossings.

``cold-saturation``
   At ss and -40 C the pass device needs 0.88 V of gate drive at 3 mA, and the follower's 0.64 V left the folded
   cascode's output at 0.17 to 0.20 V, where its NMOS cascode mirror left saturation. Rejection fell to -24.2 dB at DC
   (ss_cold_rclow). A follower of twice the width and an NMOS mirror of three times the width put the amplifier output
   at 0.27 to 0.29 V and the rejection at -39.0 dB. Run: LDO block bench at ss_cold_rclow.

``quiescent-low-resistors``
   With resistors low at ss and -40 C the follower's resistor load carried 0.37 mA and the quiescent current reached
   0.601 mA against 0.6 mA. A 12% longer resistor gives 0.570 mA. Run: LDO block bench at ss_cold_rclow.

``start-up-slew``
   With the VCO cell as load, the LDO took about 4.7 us from ldo_en to vreg at ss_cold, past its 4 us, because the
   50 pF compensation capacitor slewed slowly. Half that capacitor gives 0.8 to 2.3 us at every crossing and 2 to 3 dB
   more rejection at 100 kHz. Run: ``common.startup`` at the crossings.

``ideal-bias-benches``
   The divider and output buffer benches ran from ideal 20 uA references, with a 50 Ohm tank source, so the bias
   spread at the crossings never reached them. Both now run from the bias cell with the tank behind 150 Ohm a side.
   The divider needed no change at any crossing.

Drawn VCO
---------

``gds-resistor-layer``
   The first layouts failed LVS with every res_high_po read back as a generic poly resistor. Magic wrote the GDS
   after ``drc style drc(full)``, whose CIF style drops the high-resistance marker (86/20). The script now writes
   the GDS before it runs the full DRC. Run: ``signoff extract`` on the vco cell.

``mim-top-via``
   Magic refused a via4 array drawn over the generator's MIM top-plate contact, which belongs to another cell's
   contact type. A met4 tab now carries each top plate out past its edge, and the via4 array sits on the tab.

``bypass-latch-up``
   The bypass array's long diffusion strips lay more than 15 um from any substrate tap (32 DRC errors in the sign-off
   deck). Each strip now carries a butted p-tap stripe, which made the array 12.6 um taller.

``bypass-strips``
   Drawn as the schematic's 100 fingers a device, the 13 bypass capacitors would have extracted as 1300 devices and
   slowed every bench that holds the VCO. They are drawn as 36 strips of 361 um with the gate contacted along one
   side, which Magic extracts as 36 devices and LVS merges into the schematic's 13. Charging the channel from one
   side adds about 1.25 Ohm at tt (0.85 to 1.79 Ohm over the corners, from BSIM4's non-quasi-static resistance)
   against 0.31 Ohm for two-sided fingers. With 0.3 Ohm of wiring the bypass network is about 11.6 Ohm at tt against
   its 10 Ohm, below the 15 Ohm that costs the LDO its margin. No quasi-static simulation shows this resistance.

``extraction-tank``
   On the extracted cell the tank bench's highest band fell by 5.2 to 5.6% against the schematic with its wire loads
   (2.517 GHz at tt and 2.401 GHz at ss_hot against 2.667 and 2.532 GHz), so tank_high_extracted failed at ss_hot.
   The wire loads had estimated 57 fF a tank side (20 fF of routing and 37 fF of MIM bottom plate). Extraction found
   81 fF from tank_p to tank_n, mostly the met3 to met4 overlap beside the fixed tank MIMs, 68 fF from each tank node
   to tail in the pair's finger straps, 54 fF to the varactor gate in the coupling MIM's overlap, 79 fF to the bank's
   plates and 31 fF to VSS. The estimate missed the fringe and overlap capacitance around every MIM on the tank and
   the pair's straps, and counted only capacitance to ground. The fixed tank capacitors went from 17.6 to 16.3 um
   (2.534 GHz at ss_hot). Runs: tank bench at tt and ss_hot, extracted.

``extraction-overlap``
   With the tank resized, the vco bench at tt gave a smallest band overlap of 7.2 MHz (12.9 MHz on the schematic),
   because the tuning span fell by 10% (gain 45.8 to 48.8 MHz/V against 52.3 to 57.2). Each varactor gate line
   carries 43 fF to VSS from the coupling MIM's bottom plate and the gate wiring, which the schematic had not
   estimated. The coupling capacitors went from 24.5 to 26 um (9.7 MHz), and the bank's LSB capacitors from 7.46 to
   7.6 um, since extraction took more from the LSB step than from the others (11.1 MHz). Runs: vco bench at tt,
   extracted.

``extracted-loop-time``
   The whole loop on the extracted VCO locked at tt (17.5 ppm, 3.2 ps spread, 2.2 ps offset, 23.0 mW) but took 37
   CPU minutes, 30 of them in the loop's own transient, against 17 minutes on the schematic. The extracted cell holds
   457 devices and 536 capacitors where the schematic has 113 devices. Since a corner may not take over 30 minutes,
   the loop bench now settles the loop with the oscillator and dividers as event-driven stand-ins fitted at the
   corner (the preset band's tuning curve and the divider chain's delay, both measured on transistors), and runs the
   first ten reference cycles on transistors alone from the same start. That run must count 24 output cycles in every
   divider cycle and shrink the phase error without overshoot, and it gives the power. ``make loop`` still runs the
   whole loop on transistors. Runs: loop bench at tt, extracted, both ways. Once the fingers were joined
   (``finger-instances``) the whole loop took 20.4 to 21.6 CPU minutes a corner, and its ten transistor cycles were
   found to pass with the detector idle, so the split run and its stand-ins were removed again (``loop-tail``).

``finger-instances``
   Magic extracts one device a finger, so the drawn cell came out with 330 MOS instances against the schematic's 54,
   and the vco bench took 1314 to 1887 CPU seconds a corner against 471 to 603 on the schematic. The benches now
   simulate Magic's flat extraction with the fingers of each device joined into one instance with their summed
   width and diffusions (no wider than the kit's 1000 um bins), which the sign-off takes as the project's own
   extraction after matching it to the schematic. The tank bench at tt read 2.6508 GHz joined and 2.6525 GHz a
   finger an instance, in 7.7 s of analysis against 36.7 s. Runs: tank bench at tt, both netlists.

``stand-in-buffer``
   The first settling run with the oscillator and dividers as stand-ins still drove the output buffer on
   transistors from a 2.4 GHz tank swing, which took 90% of the run (18.7 s of analysis for 30 ns). The buffer
   drives nothing in the loop, so the settling run leaves it out and reads the output frequency from fdiv, which
   the stand-in divides exactly by 24. The run then took 28 s for 150 ns. Runs: settling deck at tt, both ways.

``stand-in-load``
   Without the varactors' load on vtune the stand-in's loop kept only the drawn 0.25 pF of C2, and its phase error
   departed from the transistors' by 43 ps in the first ten cycles at tt. The stand-in now carries the measured
   capacitance behind the measured series resistance (16 ps at tt). Runs: loop bench at tt.

``ramp-capacitance``
   The loop bench read the varactors' capacitance from the charge of a 20 mV ramp with the oscillator running. At
   ff_cold on the extracted VCO that gave 0.35 pF, below the 2.7 pF of the two coupling capacitors alone, and the
   stand-in departed by 65 ps. The capacitance now comes from the same ``.ac`` at fref as the series resistance
   (3.75 pF at ff_cold, 4.00 pF at tt). Runs: loop bench at each corner.

Noise
-----

``noise-start``
   The noise bench's bracket, pair and kick runs started from a 0.3 V ``.ic`` across the tank, which put about
   200 mA in the coil. The tank then ran 3 MHz above its balanced-start frequency and still drifted after 150 ns, so
   the lock point sat 53 mV off and the kicks were read on a moving oscillator. The runs now start balanced with a
   1.7 pC differential kick, the kick runs settle 8 ns and kick every 8 cycles, and the bench fails if the kicks
   leave part of the cycle unvisited. Jitter at tt moved from 0.1986 to 0.1978 ps and the bench's CPU time from 770
   to 562 s in a paired run. Run: noise bench at tt.

``pfd-threshold``
   A DC sweep of the PFD, pump and filter deck to find the receivers' threshold needed source stepping at every point
   and ran 10 CPU minutes without finishing. The noise bench now finds the threshold by 16 bisection steps of single
   operating points on a small deck with the PFD held in reset (0.8 s).

``pump-window``
   The pump's on-state noise scaled by its on-time fraction d (2.1% of a cycle) gave 0.43 ps of jitter. Its density
   rolls off near 50 MHz, below fref, so most of it is slow against a cycle and scales by d squared. The bench now
   folds the on-state density by the switching window's harmonics, which gives d for white noise and d squared for
   slow noise. The pump then gives 0.11 ps. Run: noise bench at tt.

``ldo-noise-input``
   ngspice stopped the LDO's .noise run with "Too many iterations without convergence" because its input source had
   no ac value. The run now names vtune (ac 1) as the input, since only the output density is used. The VCO's supply
   load in the same deck had its sign reversed, which fed the LDO backwards. Both are fixed.

``tail-match``
   The bench's search for the oscillator's tail net matched the fixed tank MIMs (tank_p to tank_n) as a second
   cross-coupled pair. It now accepts only a transistor model.

Divider
-------

``cml-hold-gain``
   CML latches driven straight from the coupling capacitors sat at their balanced point and never divided. A preamp
   of gain 3 and wider latch devices fixed it. Run: divider block bench at tt.

``cml-start``
   At ff, 110 C and 1.71 V the divider stayed balanced, with latch gain near 1. The cross pair is now W 12u with
   1.92 kOhm loads (0.58 V swing).

``cml-input-capacitance``
   With 100 fF coupling the input capacitance moved 1.2 fF per volt of rail, from the preamp's Miller capacitance. The
   coupling is now 32 fF with W 4u neutralising devices (0.15 fF/V or less at 300 mVpp).

``cml-to-cmos``
   The first CML-to-CMOS inverter had gain below 1 at 1.5 GHz at ss, -40 C, 1.71 V. It is now n 1u, p 2u.

Phase detector and pump
-----------------------

``reset-symmetry``
   With the set inputs at unequal places in the reset NAND, reset began 18 ps later when fdiv came last. Two mirrored
   stacks, driven from buffered copies of the set nodes, fixed it and brought the gain at 10 ps from 1.24 to 1.09.
   Run: PFD block bench at tt.

``pad-edge-offset``
   A small first receiver stage on the 0.5 ns pad edge gave 55 to 68 ps of ref-to-fdiv offset and 335 ps of reset at
   ss_hot. The first stage is now Wn 3u, Wp 1.5u (offset 2 to 15 ps).

``pump-buffer``
   The replica buffer's output device (220/0.5) let the dump node sag 150 mV at vtune 1.3 V, and a weak up source
   drove the matching amplifier to its floor (11% mismatch). Both were widened. Run: pump block bench at tt.

``pump-finger-binning``
   The kit picks the model bin by total width, so narrow fingers with nf above 1 scaled current by 0.5 to 2 and hit a
   fatal model error at ss_hot. Switches are drawn with nf=1.

``pump-matching``
   A single-stage matching amplifier lost gain at both ends of vtune (3.5 to 3.8% mismatch), and a replica resistor
   tied to the dump node carried the buffer's error (4 to 7%). A folded cascode with both input pairs and the replica
   tied to vtune give 0.11 to 0.43%.

``pump-charge``
   Down pulses carried 8 to 15% less charge than up at 150 ps. Stronger down-switch drivers leave about 2 fC.

``pump-trim-centre``
   With 29 uA steps the trim constant that serves 38 to 74 MHz/V (38 MHz/V x 31 units, 74 MHz/V x 16 units) gave a
   crossover of 1.70 MHz. The step is now 34.5 uA (552 to 1070 uA), which by a linear calculation gives 1.96 to
   2.03 MHz over 3.5 to 2.65 pF on vtune and 56.3 degrees with the sampling delay at 3.5 pF. R was kept, since a
   larger R moves the zero and the C2 pole down together and costs margin.

``pump-low-vtune``
   L 1 sink units lost 7 to 14% of their current at vtune 0.27 V and 3 to 3.6% at 0.42 V, from their output
   conductance and the merged switch's 100 mV drop. Units of W 60 L 4 and down switches twice as wide hold 2.2% over
   0.42 to 1.18 V and 5.3% over 0.26 to 1.34 V at every corner. Run: pump block bench.

``pump-drain-dip``
   The long sinks' drain capacitance, with down-switch drivers too weak for the wider switches, cut a 200 ps down
   pulse from 195 to 40 fC. Strong pull-ups and weak pull-downs on those drivers close the new switch before the old
   one opens. Up and down charge then match within 1.2 fC at 0.8 V and tt, but not across vtune: 23 fC at tt, 34 fC at
   ss_hot and 18 fC at ff_cold at the worst point, against 2 fC. Five driver sizings were tried. A sink with less
   capacitance on the steered node and a second replica loop are left to try. Open in ``signoff/pending``.

``pump-charge-match``
   Coincident up and down pulses of 150 to 300 ps, as the detector gives them in lock, left 11.9 fC of net charge at
   tt, 22.6 fC at ss_hot and 57 fC at ss, -40 C and 1.71 V, against 2 fC. Switch drivers built alike for each pair
   with regular switches failed at ss, -40 C (58 fC), because both up switches opened together at the gate crossing
   and the up source node rose 0.16 V. Cross-coupled make-before-break drivers were too slow through their series
   stack and lost up to 120 fC of a 150 ps pulse. Delayed off-edges overlapped both switches for 100 to 230 ps at
   ss, -40 C, so the dump node was not held and the error went erratic (70 fC). Up switches in lvt at L 0.35 with
   two-stage drivers (16u against 4u, so that the on-edge is fast and the off-edge slow) leave 6.4 fC at tt, 17.6 fC
   at ss_hot, 5.4 fC at ff_cold, 18.8 fC at ss, -40 C and 9.0 fC at ff, 110 C. Short pulses still lose charge while
   the switches' source nodes recharge, and at ss_hot and high vtune the down switch is weak. The loop's offset at
   ss, -40 C, 1.71 V fell from +22.1 ps to +16.5 ps. Open in ``signoff/pending``. Runs: pump block bench at five
   conditions, whole loop at ss, -40 C, 1.71 V and ff, 110 C, 1.71 V.

``pfd-receiver-edge``
   In the loop REF reaches its receiver through 50 Ohm and the 2 pF pad with a 0.5 ns edge, and fdiv with a 40 ps
   one. The inverter first stages switched where each ramp crossed their own threshold, so their delay moved by 25
   to 55 ps between the two edges over the corners, an offset that the pump's charge deck with ideal steps never
   saw. A Bazes receiver and a five-transistor amplifier were tried as the converter to full swing and set aside.
   Each receiver is now two resistor-loaded lvt pairs against a mid-supply reference and a mirror converter; a
   capacitor on the shared bias line takes the tails' kicks, and vmid sits 0.4% (7 mV) above mid-supply, which
   cancels the pairs' remaining lag on the slow edge. The delay moves by at most 2.91 ps between the two edges at
   the nine conditions, for 0.47 to 0.83 mA more supply current. Mismatch of the pairs has not been run. Runs: PFD
   block bench at the nine conditions.

``pump-real-path``
   Judged through the detector as the loop drives it, the pump is a new quantity, so its attempts count afresh.
   With ideal complementary steps, coincident pulses of 150 to 300 ps left 5.4 to 19 fC of net charge over the nine
   conditions; the up switch's gate reached mid-rail about 100 ps after the down switch's, the steering skew was
   13 to 22 ps, and a lone pulse moved the dump node by 328 to 371 mV (66 to 97 mV for coincident ones, at the six
   conditions where the bench printed it). Attempt 1: three-stage switch drivers with a delayed turn-off, half-size
   dummies that cancel the switches' gate charge and 4 pF on dump, 2.4 to 7.8 fC at tt, ss_hot, ff_cold and ss,
   -40 C, 1.71 V. Attempt 2: the up switches trimmed to the replica's drop, 2.7 to 4.6 fC at the same four.
   Attempt 3: cross-coupled keepers on the first driver stage, a slower turn-off on the dump side and the replica
   switch widened to the merged switch's drop instead of trimming the up switches, 2.4 to 4.6 fC at all nine,
   still above 2 fC, with the steering skew 5 to 15 ps, a lone pulse moving dump by 77 to 93 mV and a coincident
   pair by 4.4 to 7.1 mV, and the idle current unchanged at 2.2 mA. Through the earlier detector with both pins
   given 40 ps edges the net charge over the pump current lay within -4.3 to 5.0 ps at codes 8 to 15 and 0.42 to
   1.18 V at all nine conditions. Through the mended receivers as the loop drives them (pump.py at codes 10 to 15,
   0.42, 0.8 and 1.18 V) it reads at most 4.86 ps at ss, -40 C, 1.71 V and 2.95 ps at ff, 110 C, 1.71 V, against
   the 7 ps that the detector-and-pump deck allows. The 2 fC budget stays open in ``signoff/pending``. Runs: charge
   pump bench and pump.py's charge deck at the nine conditions, per attempt; pump.py through ``benches/crossing.py``
   at the two crossings.

``pump-held-sweep``
   The pump bench's dc sweeps of vtune took 42 CPU seconds at tt, because Newton did not settle the bias cell's
   VBG/R amplifier and the pump's own bias loops from the last point, so every point fell to gmin stepping (about
   650 to 850 iterations a point, even for a 10 uV step). Loads on the unused bias outputs, rshunt and KLU changed
   nothing. A transient that holds each state for 1.6 us reads the same currents within 0.004% at ss_hot and the
   per-code currents within 0.27% of the operating points, in about 7 CPU seconds. Run: pump bench at ss_hot.

``trim-on-charge``
   With the model on the pump's measured charge, the sweep gave 1.35 to 1.77 MHz at tt, 1.25 to 1.54 MHz at ss_hot
   and 1.28 to 2.01 MHz at ff_cold, against 1.5 MHz. Into the real vtune load the detector and pump deliver 0.83 of
   the held-output current per ps at 0.8 V and 0.6 to 0.65 near 1.12 V, where band search now puts the lowest
   crossovers, so a trim constant centred on the held current left the loop 20% slow. The constant is now 2970
   instead of 2420 (codes 12 to 14 at typical gains), which gives 1.60 to 2.10 MHz at tt, 1.503 to 1.83 MHz at
   ss_hot and 1.54 to 2.41 MHz at ff_cold, with at least 54.5 degrees. Runs: model bench at each corner
   (``signoff sim``), before and after.

``replica-buffer-sink``
   A 0.9 mA sink in the replica buffer could not take a code-15 current of 1.07 mA, and the dump node rose 0.8 V in
   the down sweep. The sink is now 1.2 mA.

Output buffer
-------------

``duty-start``
   The duty deck started from 0.05 V across the tank, which charged the coupling capacitors of the output buffer,
   the divider and the varactors off balance. They bled back with 2 to 3 ns time constants, so the duty read from
   11 ns was 0.013 points above its settled value at tt and 0.115 at ss_hot. The deck now starts from the balanced
   operating point with a 1.7 pC differential kick and reads ten cycles from 7 ns, within 0.005 points of a 40 ns run
   at every corner, in 13 s a run against 18.8 s before. The converter-width fault still fails the corners' duty
   row (46.27, 45.41 and 45.84%). Runs: duty deck at each corner and with the 30 samples at tt.

``duty-tracking``
   A single-ended chain after a self-biased inverter gave 47.9 to 54.6% over corners. Two matched sides joined by
   cross-coupled pairs give 48.8 to 50.6%. Run: output buffer block bench.

``duty-loop``
   A duty-correction loop on the output's average limit-cycled between 0 and 100%, having three close poles and too
   much gain. It was dropped.

``buffer-relaxation``
   At ss, -40 C and 1.71 V with 0.3 V input, a cross-coupled pair on stage 1 and the self-bias resistors formed a
   relaxation oscillator. The pair was removed and stage 1 widened.

``buffer-enable``
   A PMOS enable switch between the bias diode and ib_buf could not conduct with the diode near 0.6 V. An ideal sink in
   the bench had hidden it by pulling the node to -9.6 V. The switch is an nfet and the bench sink is a transistor.

Behavioural stand-ins
---------------------

The stand-ins served the split loop run and have since been removed with it.

``bias-sinks``
   The all-behavioural loop crashed ngspice 45 in its operating point, because the stand-in bias sank 20 uA from
   outputs that no stand-in block loads. The sinks are now limited to zero current at zero volts.

``flop-delay``
   The stand-in detector's reset pulse came out 1.2 ns wide, because XSPICE's d_dff has 1 ns output delays by
   default. Its rise and fall delays are now set.

Sign-off run
------------

``ci-length``
   A clean-clone run of CI took 44.7 minutes and about 260 CPU minutes, over the 35 minutes on 8 cores that CI must
   hold. The push, loop and noise benches measured all 16 bands to choose their band, the model bench repeated the
   vco bench's whole table, and the duty deck stepped 1 ps. These benches now measure only the band nearest
   24 x fref and the bands they need beside it, the model bench measures the oscillator only where its runs read it,
   and the duty deck steps 2 ps (about 200 steps a cycle, and within 0.003% of duty against 1 ps). With the whole
   loop on transistors at every corner, the flow and the driver added, the next clean-clone run took 40.3 minutes and
   207 CPU minutes. Its faults took 11 minutes after every other bench, because the sign-off gives each of the three
   faults an equal share of the cores, so the pump fault ran its three model benches two at a time, and the loop's
   transient got only about 80% of a core while the other benches ran several simulators each. The model bench now
   runs its block benches beside its oscillator runs and those four at a time, the loop bench runs the model's block
   benches beside its transient, and the other benches lower their own priority below the loop's. The next
   clean-clone run took 35.1 minutes and 233 CPU minutes, with the faults at 7.3 minutes, which is still over the
   35 minutes and stands in ``signoff/pending``. Runs: clean-clone CI, and the model and loop benches at ff_cold.
   With the reference sweep in the model bench and the pump's charge table, the clean-clone run of 2026-12-23 took
   43.3 minutes and 268 CPU minutes. The sweep's lock points read most of each reachable band's grid, so the model
   bench measures 100 to 117 oscillator points (14 to 17 CPU minutes a corner), and the pump fault reruns it at every
   corner. A 2 ps step in the push bench halved its CPU time within 2% on every figure, but the plan then fixed that bench
   at 1 ps, so it was not kept until the plan allowed it (push-cpu). Oscillator runs started from a kick sized to the settled swing read within 0.5 MHz at
   5.5 ns only where that swing came from the same point's own long run, so the 8 ns runs stay.

   Two steps then cut the simulators' own work. KLU factors the whole loop's matrix in 0.7 to 0.8 of Sparse's time
   with the same time points, so the loop deck uses it (on the oscillator alone it gained nothing). The oscillator
   runs step 6 ps, at least 63 steps a cycle, and take about 0.6 of the 4 ps runs' CPU time. At tt the corrected
   frequency reads about 0.23 MHz above corrected 1 ps runs at 2.4 GHz (0.10 MHz at 4 ps), and the 20 mV pairs'
   gains agree within 0.4%. The clean-clone run after both took 41.3 minutes and 281 CPU minutes, so nothing was
   gained. The CPU time of each run grows with the number of simulators beside it: nine oscillator points took
   28 CPU s alone, 33 s beside seven copies and 40 s beside fifteen on the 8 cores, and the load average stood at
   10 to 19 in the runs that were watched. The push bench sets the end of the spec phase, since the sign-off starts it only when a vco or model
   bench frees its core. A run with one oscillator session in the vco bench and two in the model bench took as much
   CPU time and ended later, and a run on 9 cores (so that the pump fault's three model benches run at once) took
   about 20% more CPU time in every bench, and its model bench at ff_cold passed its 20-minute time-out. The
   sessions are back at two and four on the machine's 8 cores, the push bench's DC runs go together, the spur's two
   search runs go together, and the model bench's time-out is 30 minutes. A clean-clone run of that state was
   started and is not recorded here. At about 280 CPU minutes even a perfectly packed run needs 35 minutes on
   8 cores, and what holds the CPU time is the plan's fixed 1 ps push step, the vco bench's 20 mV pairs at ten
   points, the pump fault's three reruns of the model bench and the whole loop's 24 to 27 CPU minutes a corner.
   Runs: clean-clone CI once to its end and twice to the end of its spec phase, the oscillator step at 1, 4, 5, 6
   and 7 ps on nine points at tt, and the loop's preset and first 250 ns on both solvers.

``ci-time-out``
   The clean-clone run of 4c9255c ended its spec phase in time-outs of the loop, noise and push benches at tt, at a
   load of 14 to 15 on 8 cores, and the recorded CI of the next commit also found the pump fault unable to show
   bandwidth_low because the row had no value without it. Runs that no locked row reads now leave CI: the vco bench
   runs only its 48 trim runs (172.9 to 215.7 CPU s alone against 752 to 1436 s in CI, with every row figure the
   same) and ``make vco-gains`` runs the 20 mV pairs and the vtune load. The unit tests build each model once a
   session and test the driver's bridge against replayed registers (65 CPU s against 216). The model bench measures
   its charge tables at seven widths over the same 1 ns reach and starts the spur's search from the charge table
   (1014.7 against 1221.6 CPU s side by side at tt, every row figure the same but cold start, 0.01 us later, and the
   spur, which lands nearer zero charge). The loop's time-out is 75 minutes, the push bench's 35, the model bench's 40
   and the noise bench's 30, so that a loaded machine does not cut a run short. The clean-clone run of ffc3c30 then
   ended SIGNOFF OPEN with every bench inside its time-out, in 51.8 minutes and about 297 CPU minutes, still over the
   35 minutes and 200 CPU minutes (ci_time in the pending list). Runs: each bench by ``signoff sim`` at the corners
   named, under other design runs, and clean-clone CI.

``push-cpu``
   The push bench took 840 to 973 CPU s a corner at a 1 ps step and timed out at tt and ss_hot under CI load. It now
   steps a fixed 2 ps, as the plan allows, and reads DC frequency from 10 to 18 ns through the LDO and 8 to 14 ns on
   a forced vreg. Side by side with the old code it took 389 to 514 CPU s, with every figure within 2%
   (``direct_10m_mhz_per_v`` 1.97% lower at tt). The 10 MHz ripple runs still fit from 50 ns, because earlier fits
   moved ``f10m`` and ``direct_10m`` by 2 to 5%. Runs: push bench at each corner, old and new code side by side.
