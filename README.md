# Gaurel

Gaurel is a 2.4 GHz integer-N sampling-clock PLL on SKY130 for a 2.4 GS/s ADC. It multiplies a 98 to 102 MHz
reference by 24 and drives the ADC's 200 fF clock pin from a 1.8 V rail (within 5%) over -40 to 110 C. Its oscillator is
a PMOS cross-coupled LC VCO on its own 1.35 V LDO, and the LDO's error amplifier and the series resistor of its bypass
capacitor are designed together with the tank, so that the output frequency barely moves with the rail (supply
pushing) from DC to 10 MHz. The technique follows *A 2.4-GHz LC-Tank VCO with Minimum Supply Pushing Regulation
Technique* (Wang and Bakkaloglu, IEEE RFIC Symposium 2007), Sections II and III.

```
 REF --50 Ohm--> PFD --up/dn--> charge pump --vtune--+--> VCO, 4-bit bank --tank--+--> out buffer --> CLKOUT (200 fF)
                  ^             + replica buffer     |     ^      coil (pi, Q 10) |
                  |                                  LF    | vreg 1.35 V          |
                  |                               R C1 C2  LDO <-- VBG 1.2 V      |
                  +-- fdiv -- TSPC /6 <-- TSPC /2 <-- CML /2 <---------------------+
                                 fcnt = fvco/8 and fdiv = fvco/24 to the logic
 constant-gm bias feeds every block; the logic runs on REF
```

## Results

Every row below comes from the sign-off run that `.ci/run` made on a clean clone of commit ffc3c30 on 2026-12-24,
except the largest vtune capacitance under it, which comes from `make vco-gains` (the vco bench with its 20 mV
pairs and vtune load) on the same sources. The corners are tt (1.8 V, 25 C, 100 MHz), ss_hot (ss, 1.71 V, 110 C, resistors and capacitors high,
102 MHz) and ff_cold (ff, 1.89 V, -40 C, low, 98 MHz). The VCO core is drawn, and every bench that holds it
simulates its extracted layout (C only); every other block is a schematic of the SKY130 kit. Rows marked model come
from the real-number model with the logic, fitted to block benches run on transistors at the same corner. The
loop rows are judged at the lock point that the logic picks at each corner (band 7, code 12, 0.933 V at tt; band
2, code 10, 0.611 V at ss_hot; band 14, code 15, 1.025 V at ff_cold). The limits are the specification's.
bandwidth_high is not met at ff_cold (2.555 MHz against 2.5) and stands in `signoff/pending`, so the sign-off of
`signoff/gaurel.toml` can at best read SIGNOFF OPEN; only SIGNOFF PASS is signed off.
That run ended SIGNOFF OPEN on `signoff/gaurel.toml` and SIGNOFF PASS on `signoff/gaurel_vco.toml`, with exit 0, in
51.8 minutes and about 297 CPU minutes (spec phase 39.0 minutes, faults 12.2). That is over the 35 minutes and
about 200 CPU minutes that CI must hold, and each bench's CPU time against its share stands in `signoff/pending`
(ci_time).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lock_typical, lock: output frequency error over the last 20 reference cycles (ppm) | 100 | 11.37 | 12.37 | 1.25 | loop, whole loop on transistors |
| lock_phase: reference-to-feedback spread, last 20 cycles (ps) | 5 | 2.32 | 2.34 | 0.10 | loop, whole loop on transistors |
| lock_offset: reference-to-feedback offset, last 20 cycles, or where its tail ends if larger (ps) | 20 | 3.87 | 4.44 | 1.05 | loop, whole loop on transistors |
| model_agreement: largest phase-step difference, model against the whole loop on transistors (%) | 20 | 3.74 | 8.64 | 1.70 | loop |
| power from the 1.8 V rail (mW, judged at tt) | 36 | 24.5 | (21.2) | (29.5) | loop, whole loop on transistors |
| tank_low: lowest frequency of the lowest band (GHz) | at most 2.35 | 2.200 | 2.094 | 2.323 | vco, extracted |
| tank_high: highest frequency of the highest band (GHz) | at least 2.45 | 2.649 | 2.528 | 2.771 | vco, extracted |
| tank_high_extracted: highest band at vtune 0.4 V, vco cell alone, vreg held (GHz) | at least 2.45 | 2.651 | 2.531 | 2.772 | tank, extracted |
| band_overlap: smallest overlap of adjacent bands (MHz) | at least 1 | 12.5 | 13.0 | 12.7 | vco, extracted |
| bandwidth_low, bandwidth_high: crossover after trim, 98 to 102 MHz in 50 kHz steps and band midpoints (MHz) | 1.5 to 2.5 | 1.944 to 2.251 | 1.670 to 2.161 | 1.900 to **2.555, not met** | model, pump gain from its measured charge |
| lock_offset_sweep: largest settled offset over the sweep at the logic's band and code (ps) | 20 | 1.15 | 2.03 | 1.86 | model, pump and detector charge measured at the picked codes |
| phase_margin, lowest (degrees) | at least 50 | 54.4 | 51.4 | 55.5 | model |
| cold_start: reset to within 100 ppm, worst (us) | 50 | 45.5 | 45.6 | 45.9 | model with the logic |
| reference_spur (dBc) | -42 | -88.1 | -87.4 | -87.9 | model bench, PFD, pump and filter on transistors |
| pushing_dc (MHz/V) | 3 (stretch 1.5) | 0.49 | 0.41 | 0.45 | push, extracted VCO |
| pushing_100k (MHz/V) | 5 | 0.34 | 0.31 | 0.40 | push, estimate from .ac |
| pushing_1m (MHz/V) | 5 | 0.64 | 0.49 | 0.78 | push, estimate from .ac |
| pushing_10m (MHz/V) | 5 | 1.10 | 0.99 | 0.93 | push, transient |
| duty_cycle_corners (%) | 47 to 53 | 49.8 | 50.6 | 48.9 | duty, extracted VCO |
| duty_cycle, 30 mismatch seeds at tt (%) | 47 to 53 | 48.80 to 50.81 | | | duty, extracted VCO |
| jitter, 10 kHz to 50 MHz (ps rms, estimate) | 1.5 (stretch 1.2) | 0.198 | | | noise |
| logic_bench, logic_calibration_failure, logic_reset | 0, 1, 0 | 0, 1, 0 | | | logic (no corner) |
| logic_setup_slow, logic_hold_slow: worst slack at ss_100C_1v60, routed (ns) | at least 0 | 0.083, 0.349 | | | flow (no corner) |
| logic_setup_fast, logic_hold_fast: worst slack at ff_n40C_1v95, routed (ns) | at least 0 | 0.996, 0.030 | | | flow (no corner) |
| logic_derate (%), logic_routing (violations) | at least 5, 0 | 5, 0 | | | flow (no corner) |
| driver_bring_up (failed cases), driver_out_of_range (reported cases) | 0, at least 1 | 0 of 17, 6 | | | driver, C code against the model with the RTL |
| vco.area_um2 (drawn VCO core, no limit) | | 251 695 | | | layout |

The jitter is an estimate from simulated sensitivities and device noise (impulse sensitivity from charge kicks on
the extracted VCO, `.noise` at the cycle's bias points, the LDO's noise through the pushing, and the pump's, PFD's
and filter resistor's noise through the loop's linear response), not a periodic noise analysis. By source it is
0.147 ps from the PFD receivers, 0.110 ps from the charge pump, 0.061 ps from the VCO, 0.031 ps from the filter
resistor and 0.026 ps from the LDO. Pushing at 100 kHz and 1 MHz is an estimate, the LDO's .ac transfer from the
rail to vreg times the VCO's pushing from vreg plus the rail's direct paths, and at tt a 1 MHz transient once read
1.52 MHz/V where the estimate gave 1.42 on an earlier design. `make push-transients` runs those ripples as
transients; they have not been run on the present design.

The loop bench runs the whole loop on transistors with the extracted VCO at every corner, at the lock point that the
logic picks: it first runs the model with the RTL at the corner's reference on the oscillator points that band
search and the trim read, then starts the transistor loop on the logic's band and pump code, at the vtune that puts
the tank on 24 x fref, with a 0.5 ns phase error. It runs 1.1 us at tt, 1.2 us at ss_hot and 1.15 us at ff_cold
before its 20 judged cycles, when the filter zero's decay (R C1) is all that still moves. It fits that decay over
the last 40 cycles, needs what the fit leaves to drift by at most 1 ps across the judged cycles, judges lock_offset as
the largest of the judged mean, the offset that the trend reaches within R C1 and the fitted decay's end, and gives
every lock row, the power and the model's agreement from that run. The model bench prints the largest settled
offset over its whole sweep at the logic's band and code (lock_offset_sweep), with the pump's charge measured at
each code that the sweep picks through the detector as the loop drives it. The model delivers the
pump's net charge per reference cycle, measured on transistors into the real vtune load, and the bandwidth rows take
the pump's gain from that table's slope at the lock point. The +/-100 ps pairs on the whole transistor loop
(`make pairs`, the loop pairs document) match the model within 1.7% at tt and 2.9% at ff_cold, and by 10.6% at
ss_hot, where the model's pump is the weaker. The VCO's extraction shift, its layout, the noise estimate, the logic's routed timing
and the bring-up code are in the datasheet, and the block benches at the crossings of the specification's ranges
in the crossings document, both under `doc/`.

Other figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands that can lock at the corner | 5 to 9 | 1 to 5 | 10 to 15 |
| local gain's worst departure from the trim's full chord at the sweep's lock points (%) | 13.5 | 5.9 | 28.2 |
| tail \|Vds\| over Vdsat across the cycle | 0.77 to 0.90 | 0.74 to 0.86 | 0.83 to 0.93 |
| largest vtune capacitance (pF) | 4.33 | 4.70 | 3.99 |
| VCO pushing from vreg, preset band (MHz/V) | 26.3 | 10.6 | 39.9 |
| LDO loop phase margin at 0.5 and 6 mA (degrees) | 71.9, 68.0 | 70.5, 71.4 | 73.6, 65.4 |
| band, code and vtune of the loop runs (V) | 7, 12, 0.933 | 2, 10, 0.611 | 14, 15, 1.025 |
| settling within 5 ps of the judged offset (us) | 0.91 | 1.03 | 0.77 |
| drift across the judged 20 cycles, whole and about the fitted tail (ps) | 2.55, 0.35 | 2.45, -0.29 | 0.06, -0.17 |
| loop bench CPU time (minutes) | 35.9 | 33.0 | 39.8 |
| vco bench CPU time (minutes) | 4.1 | 4.1 | 4.8 |
| push bench CPU time (minutes) | 10.0 | 9.5 | 9.7 |
| model bench CPU time (minutes) | 19.6 | 18.0 | 22.2 |
| noise, duty (33 runs), logic, flow and driver CPU time (minutes) | 11.9, 8.1, 1.3, 4.9, 0.6 | | |
| free-running phase noise at 1 MHz, VCO and LDO (dBc/Hz, estimate) | -123.6 | | |

![Tuning curves](doc/tuning_tt.png)

![Lock transient](doc/lock_transient_tt.png)

![Phase step, whole loop on transistors and model](doc/step_tt.png)

![Phase noise by source](doc/phase_noise_tt.png)

![VCO core layout](doc/layout_vco.png)

## Commands

```
make loop    # the whole loop at typical on transistors with the extracted VCO (about 24 CPU minutes), with its figures
make test    # what CI runs: the unit tests and signoff run on signoff/gaurel_vco.toml and signoff/gaurel.toml
```

`make test` builds every netlist from its xschem schematic and the VCO's layout from its Magic script first. It needs
ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, a C compiler, the OpenROAD flow scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command
of this machine, which judges every row of the specification at the typical, slow-hot and fast-cold corners, and the
drawn VCO's DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every row not met and every open finding of the
design review, each with its reason. `make flow` and `make driver` run the logic's OpenROAD flow and the bring-up
code's bench alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one folder a block: its xschem schematic, the coil's SPICE model and the analog top `gaurel_analog` |
| `layout/` | the VCO core's Magic script, its extraction for simulation and the layout picture's generator |
| `rtl/` | the logic `gaurel_ctrl` in SystemVerilog, a module a file |
| `tb/` | the logic's Icarus testbenches (reset, registers, sampling, restart) |
| `model/` | the real-number SystemVerilog model of `gaurel_analog`, its build and run script, the driver bench's top, the linear loop response and the noise budget |
| `sw/` | the C bring-up code and its lock-step DPI bridge to the model |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks of the blocks, the scripts of the vco, push, loop, model, noise, logic and driver benches, the crossing runner and waveform measurements |
| `signoff/` | the sign-off configurations (the whole design, and the drawn VCO), their locked limits and the open items |
| `doc/` | datasheet, design review, design failures, crossings, plots |
| `tests/` | unit tests of the measurement and model code, the project's own test inputs (`tests/cases/`), excerpts of the flow's reports (`tests/fixtures/`) and the planted faults (`tests/faults/`) |
