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

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone on 2026-12-22, on schematic
netlists of the SKY130 kit (no block is drawn yet), at the corners tt (1.8 V, 25 C, 100 MHz), ss_hot (ss, 1.71 V,
110 C, resistors and capacitors high, 102 MHz) and ff_cold (ff, 1.89 V, -40 C, low, 98 MHz). Rows marked model come
from the real-number model with the logic, fitted to block benches run on transistors at the same corner. The limits
are the specification's. The run's last line was SIGNOFF OPEN, and what failed stands in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lock_typical, lock: output frequency error over the last 20 reference cycles (ppm) | 100 | 15.5 | 16.2 | 3.2 | loop, whole loop on transistors |
| lock_phase: reference-to-feedback spread, last 20 cycles (ps) | 5 | 2.83 | 2.91 | 0.76 | loop |
| lock_offset: mean reference-to-feedback offset, last 20 cycles (ps) | 20 | 2.34 | 3.40 | 8.48 | loop |
| model_agreement: largest phase-step difference, model against transistors (%) | 20 | 7.8 | 29.7 (unmet) | 21.5 (unmet) | loop |
| power from the 1.8 V rail in lock (mW, judged at tt) | 36 | 22.6 | (19.9) | (26.6) | loop |
| tank_low: lowest frequency of the lowest band (GHz) | at most 2.35 | 2.194 | 2.083 | 2.321 | vco |
| tank_high: highest frequency of the highest band (GHz) | at least 2.45 | 2.666 | 2.533 | 2.810 | vco |
| band_overlap: smallest overlap of adjacent bands (MHz) | at least 1 | 12.9 | 11.7 | 13.6 | vco |
| bandwidth_low, bandwidth_high: crossover after trim over 98, 100, 102 MHz and band midpoints (MHz) | 1.5 to 2.5 | 1.77 to 2.12 | 1.83 to 1.98 | 1.81 to 2.43 | model |
| phase_margin, lowest (degrees) | at least 50 | 57.8 | 55.9 | 58.3 | model |
| cold_start: reset to within 100 ppm, worst (us) | 50 | 43.9 | 44.3 | 43.3 | model with the logic |
| reference_spur (dBc) | -42 | -88.6 | -86.0 | -95.5 | model bench, PFD, pump and filter on transistors |
| pushing_dc (MHz/V) | 3 (stretch 1.5) | 0.46 | 0.63 | 0.39 | push |
| pushing_100k (MHz/V) | 5 | 0.19 | 0.19 | 0.30 | push, estimate from .ac |
| pushing_1m (MHz/V) | 5 | 0.29 | 0.24 | 0.52 | push, estimate from .ac |
| pushing_10m (MHz/V) | 5 | 0.77 | 0.72 | 0.75 | push, transient |
| duty_cycle_corners (%) | 47 to 53 | 49.8 | 50.7 | 48.9 | duty |
| duty_cycle, 30 mismatch seeds at tt (%) | 47 to 53 | 48.8 to 50.9 | | | duty |
| logic_bench, logic_calibration_failure, logic_reset | 0, 1, 0 | 0, 1, 0 | | | logic (no corner) |
| jitter | 1.5 ps | not built | | | noise (comes with the drawn VCO) |
| logic flow and driver rows | | not built | | | |

The pushing rows are judged here on the schematic VCO. The specification judges them on the extracted VCO, which
waits for the layout. Pushing at 100 kHz and 1 MHz is an estimate, the LDO's .ac transfer from the rail to vreg
times the VCO's pushing from vreg plus the rail's direct paths. `make push-transients` runs those ripples as
transients. They have not been run on the present design.

Other figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands that can lock at the corner | 5 to 9 | 1 to 5 | 10 to 15 |
| local gain's worst departure from the trim's gain at the lock points, 20 mV pairs (%) | 16.6 | 7.2 | 37.8 |
| tail \|Vds\| over Vdsat across the cycle | 0.73 to 0.87 | 0.72 to 0.83 | 0.78 to 0.89 |
| largest vtune capacitance (pF) | 3.83 | 4.16 | 3.52 |
| VCO pushing from vreg, preset band (MHz/V) | 8.5 | 3.0 | 24.5 |
| preset band and vtune of the loop run (V) | 7, 0.881 | 2, 0.557 | 14, 0.946 |
| settling within 5 ps of the final offset (us) | 0.86 | 1.03 | 0.75 |
| loop bench CPU time (minutes) | 17.0 | 17.6 | 19.0 |
| vco bench CPU time (minutes) | 8.5 | 8.3 | 10.2 |

The loop run starts from the band and vtune that its own oscillator runs pick, with the reference edge 0.5 ns ahead
of the divider's, and runs on transistors with a fixed 10 ps maximum step until each corner's settling time plus 20
judged cycles. Its CPU time includes those oscillator runs, the start-up run and the model comparison. No corner
needs the split run. The block benches at the crossings of the specification's ranges are in `doc/crossings.rst`.

![Tuning curves](doc/tuning_tt.png)

![Lock transient](doc/lock_transient_tt.png)

![Phase step, transistors and model](doc/step_tt.png)

## Commands

```
make loop    # the whole loop at typical on transistors with the extracted VCO (37 CPU minutes), with its figures
make test    # what CI runs: the unit tests, then signoff run on signoff/gaurel_vco.toml and signoff/gaurel.toml
```

`make test` builds every netlist from its xschem schematic and the VCO's layout from its Magic script first. It needs
ngspice, xschem, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off command of this
machine, which judges every row of the specification at the typical, slow-hot and fast-cold corners, and the drawn
VCO's DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every row, cell and fault not met or not built yet,
each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one folder a block: its xschem schematic, the coil's SPICE model and the analog top `gaurel_analog` |
| `layout/` | the VCO core's Magic script, its extraction for simulation and the layout picture's generator |
| `rtl/` | the logic `gaurel_ctrl` in SystemVerilog, a module a file |
| `tb/` | the logic's Icarus testbenches (reset, registers, sampling, restart) |
| `model/` | the real-number SystemVerilog model of `gaurel_analog`, its build and run script, the linear loop response and the noise budget |
| `benches/` | ngspice decks of the blocks, the scripts of the vco, push, loop, model and logic benches, the crossing runner, waveform measurements and behavioural stand-ins |
| `signoff/` | the sign-off configurations (the whole design, and the drawn VCO), their locked limits and the open items |
| `doc/` | datasheet, design review, design failures, crossings, plots |
| `tests/` | unit tests of the measurement and model code, the logic bench's generated tables (`tests/cases/`) and the planted faults (`tests/faults/`) |
