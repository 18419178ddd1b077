Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the requirements.
Each fault below came with a failing case, and the plan was changed as the fix column says. No limit was eased. Cases
R13 and R14 came from a second reading of the plan. Where the covering run belongs to a part that is not built yet,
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
     - ``band_overlap`` in the vco bench at every corner. The logic and model cases at band midpoints are not
       built yet.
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
     - ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` (model, not built yet).
   * - R4
     - Calibrated at -40 C with lock at 1.22 V, the hot tank needs more than the pump's 1.30 V.
     - serious
     - Gain of 45 to 65 MHz/V and band steps of at most 23 MHz keep the lock point within 0.8 +/- 0.3 V. R14 shows
       this is still short.
     - A model case that calibrates at one end of the temperature range and moves to the other (not built yet).
   * - R5
     - Band search started 4.9 us after reset, with vreg near 0.8 V, and chose a wrong band with no failure code.
     - serious
     - The bias is enabled first and the LDO once it has settled. Every wait is counted at 102 MHz, 7 us in all.
     - The loop bench prints the bias and LDO start-up time to vreg within 1% at every corner.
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
     - ``logic_setup_slow`` and ``logic_setup_fast`` (logic not built yet).
   * - R10
     - Falling-edge sampling is Tref/6 from an fcnt edge. With 40% REF duty at ss_hot that left 0.2 ns, and one-count
       errors twice in a row declared a false loss of lock.
     - minor
     - REF duty of 45 to 55%, the Gray bus's delay and skew constrained, and lock lost only on accumulated drift.
     - A logic bench case at 45% and 55% duty with the fcnt phase swept (logic not built yet).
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
     - The loop bench (transistors) and ``bandwidth_*``, ``phase_margin`` (model, not built yet).
   * - R14
     - A target midway between two bands at 45 MHz/V locks 0.26 V from 0.8 V. Calibrated cold at 0.54 V and then
       heated, vtune follows the threshold down to 0.39 V, 0.04 V from the pump's limit and outside the window where
       the local gain is held.
     - serious
     - Open. The lock point needs a budget of 0.8 +/- 0.45 V with the pump and local-gain ranges widened to match,
       and the temperature case must run at references midway between bands, both ways.
     - Listed in ``signoff/pending`` until the model and logic carry that case.
