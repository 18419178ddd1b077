Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the requirements.
Each fault below came with a failing case, and the plan was changed as the fix column says. No limit was eased. Cases
R13 and R14 came from a second reading of the plan, R15 to R21 from a review of the first loop that ran
every block on transistors, and R22 to R28 from one more reading of the revised plan. R29 and R30 came from runs
outside the benches, R31 to R40 from a review of the drawn VCO, the logic and the model, and R41 to R44 from
closed-loop runs on transistors that the benches did not make. R45 to R50 came from a review of the whole loop at
every corner, which reran the transistor loop at the logic's own lock points, and R51 to R56 from a review of the
plan's change that followed. Where the covering run belongs to a part that is not built yet,
the case stands in ``signoff/pending`` until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search counted 64 cycles of fvco/8, so one count was 12.5 MHz. At ss_hot and 102 MHz two neighbouring
       bands read 193 and 191 or tied, and the tie picked a band that needs vtune of 1.39 V, past the pump.
     - serious
     - Both edges of fcnt are counted (6 counts a reference cycle). The last binary step and a check of both
       neighbours count 256 cycles (1.6 MHz a count). Adjacent bands overlap by at least 10 MHz.
     - ``band_overlap`` in the vco bench at every corner, the model bench's references at band midpoints at every
       corner, and the logic bench's midpoint and one-count cases.
   * - R2
     - With the varactor gates on a vreg-referred bias and vtune on the diffusions, body effect put the whole C-V step
       below 0.9 V, so the gain above 1.0 V was a few MHz/V and vreg pushed the tank by about 50 MHz/V.
     - serious
     - The gates are driven from vtune through res_high_po and see the tank through MIM. Two sections have their
       diffusions at VSS and at 0.35 V from the VBG ladder.
     - The vco bench prints each band's chord gain and the local gain's worst departure from it.
   * - R3
     - The trim could not hold 1.5 to 2.5 MHz. The plan's values gave 1.89 MHz, the gain chord was good to 10%, code
       steps were 15%, and the local gain could sit 20 to 40% off the chord (1.39 MHz at tt).
     - serious
     - Icp x R of 5.6 V at 55 MHz/V, a 768-cycle chord over 0.4 to 1.2 V, 16 pump codes of at most 6.25%, and the
       local gain within 5% of the chord.
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` in the model bench at every corner.
   * - R4
     - Calibrated at -40 C with lock at 1.22 V, the hot tank needs more than the pump's 1.30 V.
     - serious
     - Gain of 45 to 65 MHz/V and band steps of at most 23 MHz keep the lock point within 0.8 +/- 0.3 V. R14 shows
       this is still short.
     - The logic bench's temperature cases, which calibrate on one end's tables and move to the other's while
       locked, both ways. Its tables are formula tables 0.15 V apart, not tables measured at the two ends.
   * - R5
     - Band search started 4.9 us after reset, with vreg near 0.8 V, and chose a wrong band with no failure code.
     - serious
     - The bias is enabled first and the LDO once it has settled. Every wait is counted at 102 MHz, 7 us in all.
     - The loop and model benches measure the bias and LDO start-up to vreg within 1% at every corner, and the model
       bench's ``cold_start`` runs the logic's counted waits against it.
   * - R6
     - Kind models has no DRC, LVS, extraction or area check, so a drawn VCO could never be judged.
     - serious
     - The drawn VCO gets its layout in ``signoff/gaurel.toml`` and a configuration of kind analog of its own.
     - ``signoff/gaurel_vco.toml`` (the layout is not drawn yet).
   * - R7
     - With the folded cascode driving the pass gate directly, the gate pole and the output pole fought: 20 degrees
       of margin at 0.5 mA and -17 dB of rejection at 1 MHz, about 8 MHz/V of pushing.
     - serious
     - The output pole is dominant, a source follower drives the pass gate (its pole above 25 MHz), the bypass is
       about 1 nF with 10 to 20 Ohm in series, and the quiescent budget is 0.6 mA.
     - The push bench and the pushing rows at every corner.
   * - R8
     - A 4 us loop run needed 1.5 to 2.5 million steps (30 to 80 minutes a corner), and a 100 kHz pushing transient
       would take hours.
     - serious
     - The loop runs 2.5 us and prints its CPU time. A corner over 30 minutes takes the split run. Pushing at 100 kHz
       and 1 MHz is the LDO's .ac transfer times the VCO's pushing from vreg, plus the direct paths at DC.
     - The loop bench's ``cpu_s`` at every corner, recorded in the README.
   * - R9
     - A 12-bit increment with Gray encoding took 3.05 ns at the slow Liberty corner against 2.94 ns at the fastest
       band.
     - minor
     - Gray encoding in a second register stage, and the fcnt domain timed at 2.5 ns.
     - ``logic_setup_slow`` and ``logic_setup_fast`` (the flow script is not built yet). The fcnt counters are now
       4 bits wide, so the fcnt domain holds one short increment.
   * - R10
     - Falling-edge sampling is Tref/6 from an fcnt edge. With 40% REF duty at ss_hot that left 0.2 ns, and one-count
       errors twice in a row declared a false loss of lock.
     - minor
     - REF duty of 45 to 55%, the Gray bus's delay and skew constrained, and lock lost only on accumulated drift.
     - The logic bench's sampling cases at 45% and 55% duty with the fcnt phase swept across the sampling edge.
   * - R11
     - inv_16 gives 0.28 ns into 0.2 pF at ss_100C_1v60, so 50 ps edges at every corner did not fit in 6 mW.
     - minor
     - 50 ps at typical and 90 ps at ss_hot, within 8 mW.
     - The duty bench prints edge times and the buffer's power.
   * - R12
     - The divider and buffer inputs sat on the rail, unbudgeted. Each fF per volt of their capacitance pushes about
       0.27 MHz/V.
     - minor
     - Their input common mode comes from VBG, at most 1 fF per volt a side, 0.3 MHz/V in all.
     - The push and vco benches carry those input stages on the rippled rail.
   * - R13
     - The varactors load vtune with about 2 pF, so a drawn C2 of 1.1 pF is impossible. With 2.1 pF the pole falls
       to 4.3 MHz, the crossover to 1.79 MHz and the margin to about 46 degrees after gate lag and PFD delay.
     - serious
     - The filter is scaled down: R = 8 kOhm, C1 = 47 pF, Icp = 29 uA x (16 + code). The varactors measured 2.4 to
       3.2 pF on vtune, more than the case assumed, so the drawn C2 is only 0.25 pF. By a linear calculation that is
       1.89 MHz and 61 degrees at 55 MHz/V. The model must take C2 as the drawn capacitor plus the vtune capacitance
       measured on the VCO and pump.
     - The loop bench (transistors), and ``bandwidth_*`` and ``phase_margin`` with the vtune capacitance that the
       vco bench measures.
   * - R14
     - A target midway between two bands at 45 MHz/V locks 0.26 V from 0.8 V. Calibrated cold at 0.54 V and then
       heated, vtune follows the threshold down to 0.39 V, 0.04 V from the pump's limit and outside the window where
       the local gain is held.
     - serious
     - Taken up by R24. The pump sources and sinks within 10% from 0.27 to 1.33 V, and loss of lock starts a
       recalibration when it is enabled.
     - The logic bench's temperature cases at references midway between bands, both ways.
   * - R15
     - A loop preset on frequency passed the lock rows with the loop open. At tt with pfd_en held low for 290 ns the
       bench read 36 ppm and 6.9 ps of spread, with the mean offset still 279 ps.
     - serious
     - The loop bench prints the magnitude of the mean reference-to-feedback offset over the judged cycles (row
       ``lock_offset``, 20 ps) and the time after which the offset stays within 5 ps of its final mean.
     - ``lock_offset`` at every corner, and the offset measurement's tests, an open-loop waveform among them.
   * - R16
     - At ss_hot the top band reached 2.4563 GHz against the 2.448 GHz that 24 x 102 MHz needs, and 40 fF more a side
       gave 2.4445 GHz. The MIM model has no bottom plate and the tank's routing was not in the schematic.
     - serious
     - The schematic carries bottom-plate and routing estimates as wire loads, vtune included, and the bank is wider:
       at least 2.50 GHz at the top and at most 2.34 GHz at the bottom at every corner and crossing, with 10 MHz of
       overlap.
     - The vco bench at every corner and at the crossings (see the crossings table). On the drawn cell, extraction
       lowered the tank by 5.2 to 5.6%, past the 2% that the estimates left, and the tank was resized (see the design
       failures document, Drawn VCO). The tank bench on the extracted cell (``tank_high_extracted``).
   * - R17
     - Two varactor sections with C-V steps 0.43 V apart made the local gain depart from its chord by 25 to 33%, which
       alone breaks the bandwidth window after a chord-based trim.
     - serious
     - Four or more sections with diffusion levels from the VBG ladder spread over the lock window, and the local gain
       within 8% of the trim's measured gain from 0.42 to 1.18 V.
     - The vco bench's local gain from 20 mV pairs, ``bandwidth_low`` and ``bandwidth_high``.
   * - R18
     - With its gate at VSS the tail saturated while the tank swung (|Vds| 0.55 to 0.68 V against Vdsat 0.54 V at
       ss_hot), so the tank was current-limited.
     - serious
     - The tail's gate comes from a bias voltage that keeps |Vds| between 0.6 and 0.95 of Vdsat over the cycle.
     - The vco bench prints the tail's range at every corner, and the push bench was run again.
   * - R19
     - The loop bench took 26.7 to 30.5 CPU minutes a corner and CI 36 minutes, past the 30 minutes after which the
       split run serves.
     - serious
     - The run length follows the measured settling plus the judged cycles, 20 CPU minutes a corner at most, and the
       split run where a corner still takes over 30.
     - The loop bench's ``cpu_s`` at every corner. The split run that this case once called for is gone again, as R41
       says.
   * - R20
     - The 42 mV peak-to-peak ripple on vtune was taken for a spur. It is a 1 ns doublet at each reference edge, whose
       component at fref is 0.31 mV at tt, about -81 dBc.
     - minor
     - The spur comes from the Fourier components of vtune at fref and 2 fref in lock, with the VCO's gain at the lock
       point.
     - ``reference_spur`` in the model bench, and the spur arithmetic's tests.
   * - R21
     - The divider bench ran the CML stage from an ideal 20 uA sink and an ideal tank, so the constant-gm core's -36%
       to +44% at the crossings never reached it, nor the LDO or the buffer.
     - serious
     - The divider, LDO and buffer benches run from the real bias cell, and each consumer is mended to meet its budget
       at the crossings.
     - The crossings table.
   * - R22
     - The 16 codes spanned 464 to 899 uA, so the trim constant that covers 38 to 74 MHz/V gave 1.70 MHz, and the worst
       case fell to 1.31 MHz.
     - serious
     - The pump's step rises so that the trimmed loop centres on 2.0 MHz, with the margin checked where C2 is 3.5 pF,
       and the trim counts 1024 cycles a level.
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every corner.
   * - R23
     - No diffusion sits below VSS, so the lowest C-V step is near the nfet threshold and the local gain falls to 0.6
       of the chord at 0.35 V, where the ss_hot top band would lock after extraction.
     - serious
     - The window of the bandwidth rows is 0.42 to 1.18 V, the range margin of R16 keeps the extreme bands' lock points
       inside it, and the trim may measure a half chord that brackets the predicted lock point.
     - The vco bench's local gain at the lock points, and the model bench at band midpoints.
   * - R24
     - A 10 MHz overlap at 38 MHz/V, a one-count band error and the temperature drift move the lock point 0.51 V,
       outside a 0.35 to 1.25 V pump.
     - serious
     - The bandwidth window is 0.8 +/- 0.38 V, the pump holds its currents within 10% from 0.27 to 1.33 V, and beyond
       that loss of lock is flagged and recalibration picks the neighbouring band when enabled.
     - The pump bench's current over vtune, and the logic bench's temperature cases both ways at midpoint references.
   * - R25
     - Points 0.2 V apart keep only 11 to 30% of a gain ripple of 0.25 V period, so a model built from them would hide
       a +/-25% ripple from the bandwidth rows.
     - minor
     - The vco bench reads the local gain from 20 mV pairs at ten or more points on every band that can lock at the
       corner, and the model takes its gain from them.
     - The vco bench and the model bench's tables.
   * - R26
     - The 38 to 74 MHz/V gain range was applied to every band, though gain scales with the cube of frequency across
       the bank.
     - minor
     - The range applies to the bands that can lock at the corner.
     - The vco bench's gain figures.
   * - R27
     - In lock a sample of the Gray bus can fall within Tref/12 (0.82 ns) of an fcnt edge, not Tref/6.
     - minor
     - The Gray code keeps such a sample to one count of error, and loss of lock needs accumulated drift.
     - The logic bench's cases at 45% and 55% reference duty with the fcnt phase swept.
   * - R28
     - The replica buffer must follow vtune over the pump's whole range at 1.71 V and ss, beyond what one input pair
       type can do.
     - minor
     - The replica buffer covers 0.27 to 1.33 V at 1.71 V.
     - The pump bench at every corner.
   * - R29
     - The push bench called its 100 kHz and 1 MHz figures a bound, but at tt the 1 MHz transient gave 1.52 MHz/V
       against the .ac figure's 1.42.
     - minor
     - The two figures are printed and documented as estimates from the LDO's .ac transfer, and the transients stay a
       recorded make target.
     - The push bench's output, and ``make push-transients``.
   * - R30
     - The duty bench runs band 8 at 0.8 V at every corner, which is 2.47 GHz at ff and 110 C, not the 24 x fref that
       the ADC sees.
     - minor
     - None yet. The duty deck's band is fixed, and choosing the band inside each of the 30 mismatch runs would cost
       about 25 CPU minutes. The case stands in ``signoff/pending``.
     - ``duty_cycle`` and ``duty_cycle_corners`` at band 8.
   * - R31
     - The split run's ten transistor cycles passed with the loop open. With pfd_en held low at tt the error went
       from 502.45 to 501.19 ps, because the VCO runs 0.5 to 37 ppm fast after start-up.
     - serious
     - Retired with the split run (R41). The whole loop on transistors gives every lock row.
     - ``lock_offset`` at every corner, from the whole loop.
   * - R32
     - The model's pump is a rectangle at its held-output current, while on transistors a 0.5 ns pulse swings vtune
       by 0.35 to 0.52 V and delivers 0.39 to 0.53 of that charge at ss_hot, so ``model_agreement`` read 34.6% there.
     - serious
     - The pump bench measures the net charge per reference cycle on transistors, with the detector's reset pulse
       as it is, into the filter, the pump's own output and the varactors behind their resistance, against the
       width between REF and fdiv (20 ps to 1 ns either way) and the starting vtune (0.27 to 1.33 V). The model
       delivers that charge, and the bandwidth rows take the pump's gain from the table's slope over +/-20 ps at
       the lock point. The +/-100 ps pairs on the whole transistor loop (``make pairs``) place the ss_hot shortfall
       in the detector and pump, which deliver 0.84 of the held-output current per ps into the real load, while
       the vtune node and the VCO's gain in lock match the model within 1.3%. On that gain the trimmed loop fell
       to 1.25 MHz, so the trim constant went from 2420 to 2970.
     - ``model_agreement`` at every corner, the bandwidth rows, and the pairs recorded in the loop pairs
       document.
   * - R33
     - The bandwidth rows sampled six or seven references. Swept every 20 kHz on CI's ff_cold parameters the model
       gives 1.724 to 2.428 MHz, and at ss_hot its vtune_out_of_range assertion fires at 100.84 MHz.
     - serious
     - The model bench sweeps 98 to 102 MHz in 50 kHz steps with the band midpoints (84 or 85 references a
       corner), prints the worst with its reference, band and vtune, and fails on any assertion in a closed-loop
       run. The sweep's closing dip fired vtune_out_of_range at ss_hot and ff_cold, so band search now takes a slow
       band's count error 4 counts larger (design failures document, closing-dip).
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``.
   * - R34
     - Bands were extrapolated beyond 0.4 to 1.2 V and the pump held flat beyond 0.2 to 1.4 V, so a 2% reference step
       "locked" at -0.18 V or 1.82 V without setting lost.
     - serious
     - The pump is measured from 0.1 to 1.7 V, the bands wherever a run reads them out to 0.1 V from the rails,
       and the model clamps vtune where the pump's current falls below a tenth of its 0.8 V value. A 2% step up
       sets lost at every corner, and a step down at tt and ff_cold. At ss_hot the step down relocks on band 2 at
       1.480 V, where the pump still works, which stands in ``signoff/pending``.
     - The model bench's 2% reference step cases at every corner.
   * - R35
     - VBG reaches the tank unfiltered at about 41 MHz/V, and the noise decks count no noise on it. 700 nV/rtHz of
       white VBG noise would fail the jitter row.
     - serious
     - An RC low-pass on VBG inside the IP (corner at most 10 kHz) and VBG as a named source of the noise budget,
       built after the model's work. It stands in ``signoff/pending``.
     - The noise bench and ``jitter`` (open).
   * - R36
     - A 10-cycle reference gap that the loop rides out in 1.3 to 1.8 us is flagged lost at 2.45 us, and automatic
       recalibration then throws the good lock away for about 37 us.
     - minor
     - Recalibration is to start only when the count error persists after the flag, built with R35. It stands in
       ``signoff/pending``.
     - A gap case in the logic bench (open).
   * - R37
     - The local gain's printed departure (21% tt, 46% ff_cold) comes from a 0.44 V point that band search never
       reaches, and the bench printed the smaller of its full- and half-chord results.
     - minor
     - The model bench prints the departure over the lock points that its sweep reaches, against the full chord
       that the trim measures by default. A lock point that drifts after calibration can reach the whole window,
       where the vco bench prints the full chord's departure and no longer the smaller of the two chords.
     - The model bench's ``gain_departure_pct`` and the vco bench's ``gain_local_departure_max_pct``.
   * - R38
     - The datasheet's cold-start split did not match the model (7 us of waits, 12 to 14 us of search), and the
       lockable reference span was not given.
     - minor
     - The datasheet is to give the model's own split, the lock bit's time and the lockable span, with the release.
       It stands in ``signoff/pending``.
     - The datasheet, from the model bench's run (open).
   * - R39
     - A clean-clone CI run took 44.7 minutes and about 260 CPU minutes, so on a machine of this kind with 2 cores
       the run would take longer than CI's 120 minutes.
     - serious
     - The push, loop and noise benches measure only the band nearest 24 x fref and the bands beside it, the model
       bench measures the oscillator only where its runs read it, and the duty deck steps 2 ps. Block runs go beside
       the long runs inside the loop and model benches, the other benches lower their priority below the loop's, and
       the unit tests and the two configurations run side by side. The loop deck runs on KLU and the oscillator
       runs step 6 ps. The run stays over both figures (pending ci_time): fewer sessions a bench or more sign-off
       cores only moved CPU time between benches or added to it.
     - The run's own wall and CPU times, given in the README, and the runs in the design failures document
       (ci-length).
   * - R40
     - The bypass network's series resistance is about 11.6 Ohm by estimate and 14.8 Ohm in Magic's RC extraction
       against its 10 Ohm, and 15 Ohm costs the LDO its margin at 6 mA.
     - minor
     - The parallel resistors are to be sized so that an RC extraction outside the sign-off gives 10 Ohm within 10%,
       built with R35. It stands in ``signoff/pending``.
     - An RC extraction make target (open).
   * - R41
     - Since the extracted VCO's fingers were merged, the whole loop on transistors takes about 21 CPU minutes a
       corner, not 37, so the split run was no longer allowed.
     - serious
     - The loop bench runs the whole loop on transistors at every corner and gives the lock rows, ``model_agreement``
       and power. The stand-in settling run and its ten transistor cycles are gone.
     - ``lock_typical``, ``lock``, ``lock_phase``, ``lock_offset``, ``model_agreement`` and ``power``, with the
       bench's ``cpu_s``.
   * - R42
     - At ss, -40 C and 1.71 V the whole loop locks in frequency but its mean offset is +22.1 ps against 20 ps,
       because the pump's up and down charge per 200 ps pulse differ by up to 28 fC against the plan's 2 fC.
     - serious
     - Up switches in lvt with two-stage drivers built alike. Coincident pulses still leave 5.4 to 18.8 fC against
       2 fC (``signoff/pending``), but the whole loop now holds +16.5 ps at ss, -40 C, 1.71 V and 5.9 ps at ff, 110 C,
       1.71 V.
     - The pump's block bench and the loop at the crossings (crossings document).
   * - R43
     - At tt the judged window still drifted (its 20 offsets climb from -4.35 to -1.71 ps), so the spread was drift,
       not ripple.
     - minor
     - The loop bench prints the offset's drift over the judged window and runs each corner until it is small against
       the spread row, failing otherwise. On the pump's charge table the model's step misses by 5.0% at ss, -40 C,
       1.71 V and 5.7% at ff, 110 C, 1.71 V (crossings document).
     - The loop bench's ``offset_drift_ps_per_us`` at every corner.
   * - R44
     - The model started from one vtune sample 1 ns before the first compared edge, on a node with 9 to 14 mV of
       ripple, so the start moved by up to 14 mV with where the edge fell.
     - minor
     - The model starts from the mean of vtune over the last 3.5 ns before the first compared edge.
     - ``model_agreement`` at every corner.
   * - R45
     - The lock rows judged a preset band with pump code 8, while the logic picks codes 10 and 11 at ss_hot and puts
       many lock points above 0.8 V. At the logic's own points (100.80 MHz, band 2, code 10, 1.034 V and 99.50 MHz,
       band 3, code 11, 1.028 V) the whole loop on transistors settled at +23.56 and +23.23 ps, and the model's
       sweep at ss_hot settled beyond 20 ps at 35 of 84 references.
     - serious
     - The loop bench picks its band and code with the model and the RTL on the oscillator points that band search
       and the trim read, and starts at the logic's lock point. The model bench prints the worst settled offset of
       its sweep, judged by ``lock_offset_sweep``.
     - ``lock``, ``lock_offset`` and ``lock_offset_sweep`` at every corner, and ``make offset-points`` for the two
       failing points on transistors.
   * - R46
     - The pump's match was judged with ideal complementary steps, not with the detector that drives it. With REF
       through its pad and fdiv from the divider's stage, code 8 at ss_hot balanced at +17.9 ps at 0.8 V and
       +37.6 ps at 1.18 V, and about 10 ps of that came from receivers whose delay depends on the input edge.
     - serious
     - The pump's charge table, which drives the model, is measured with the detector driven as in the loop, at
       every code that the logic picks. The receivers' delay must move by at most 3 ps between a 40 ps and a 0.5 ns
       edge, the up and down drivers reach their switches' thresholds together, and the dump node is held through
       a pulse.
     - ``lock_offset_sweep``, the model bench's ``pump_detector_offset_ps``, the PFD and pump block decks.
   * - R47
     - The bandwidth rows passed by 2 to 3% on a trim that had run out of codes: at ff_cold 80 of 85 references
       chose code 15 and one needed code 16, while GAIN_MIN accepted counts that code 15 cannot serve.
     - serious
     - The codes are to span the gain range of the bands that can lock with two codes to spare at each end, with
       GAIN_MIN and GAIN_MAX set to what the trim can reach, and the pairs run at the sweep's extreme crossovers.
     - ``bandwidth_low``, ``bandwidth_high``, ``phase_margin``, ``make pairs`` (not built, ``signoff/pending``).
   * - R48
     - A 2% reference step down at ss_hot relocked on band 2 at 1.48 V, where the model settles at 160 ps and
       0.63 MHz, and lost was never set, because the frequency count cannot see a lock point outside the window.
     - serious
     - A window comparator on vtune read by the logic: lock needs vtune inside, lost is set when it stays outside,
       and recalibration picks the band again.
     - The model bench's step cases and the logic bench (not built, ``signoff/pending``).
   * - R49
     - The model ran past what was measured: its clamp held vtune alone while the varactors and C1 kept integrating,
       the charge table was read to 131 ns in a reference gap, and band 11 at ff_cold was read 19 mV below its
       lowest point between reference edges.
     - minor
     - Every node is to stop where the pump stops, a read outside a table is an error, and reach is checked
       continuously.
     - The model's tests and the model bench (not built, ``signoff/pending``).
   * - R50
     - The model bench excused "lost never set" for every step case at every corner, the pending list held stale
       figures, and the charge table of code 8 was scaled to every code with that code's zero-width charge.
     - minor
     - The model bench measures a charge table at every code that its sweep picks, and a closed loop on a code
       without its own table raises the model's ``charge_table_missing``. The model bench excuses a missing lost
       flag only in the case that ``signoff/pending`` lists (ss_hot's step down); anywhere else it fails the bench.
       The pending list's figures were restated with the runs that made them.
     - ``lock_offset_sweep``, the model bench's step cases at every corner, the model's tests.
   * - R51
     - Window levels of 0.27 and 1.33 V from the VBG ladder cannot be made (no tap reaches 1.33 V) and would trip on a
       good lock that drifts from 1.18 V.
     - serious
     - The comparator sees a divided, filtered copy of the replica buffer's output against ladder taps, with levels
       near 0.22 and 1.38 V, and the pump holds within 10% from 0.2 to 1.4 V.
     - The window comparator's bench (not built, ``signoff/pending``).
   * - R52
     - After the step of R48 the count is exactly on target, so recalibration that waits for a count error never
       starts.
     - serious
     - Recalibration also starts when a window flag stays asserted for 4 us.
     - The model bench's step cases with recalibration enabled (not built, ``signoff/pending``).
   * - R53
     - With reads outside a table made errors, tables that end at 1 ns and 1.33 V would fail cold start and every
       2% step.
     - serious
     - Pump rows from one pump stop to the other, widths up to one reference period at the highest code, and the
       held sweep beyond one period.
     - The model bench (not built, ``signoff/pending``).
   * - R54
     - Receivers at their 3 ps budget alone leave 2.4 to 3.2 fC at the codes the logic picks, over the pump's 2 fC.
     - minor
     - The pump and detector are judged together as a time, net charge over the pump current of at most 7 ps at
       every code and lock point that the logic picks, and the pump alone keeps 2 fC with ideal drive.
     - The model bench's ``pump_detector_offset_ps`` at every corner.
   * - R55
     - The 2 ps push step saves about 21 CPU minutes of the 65 that CI must lose.
     - minor
     - The plan shares the 200 CPU minutes among the benches and moves runs that no locked row reads to make
       targets.
     - The run's own times (open in ``signoff/pending``, ci_time).
   * - R56
     - The loop bench judged ``lock_offset`` while the offset still crept about 4.3 ps/us, so ss_hot would have
       settled 2.1 ps higher.
     - minor
     - The tail decays with at most the filter zero's time constant R C1, so the settled offset lies between the
       judged mean and the mean plus R C1 times its slope. The loop bench fits a decay at R C1 over the last 40
       cycles, judges the largest magnitude of the mean, the trend's end and the fit's end, and needs what the fit
       leaves to drift by at most 1 ps across the judged cycles.
     - ``lock_offset`` with the loop bench's ``offset_trend_end_ps``, ``offset_tail_end_ps`` and
       ``offset_residual_drift_ps`` at every corner.
