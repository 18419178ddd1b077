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

Every figure below is from schematic simulations on the SKY130 kit (no block is drawn yet), in the sign-off run that
`.ci/run` made on a clean clone on 2026-12-22, at the corners tt (1.8 V, 25 C, 100 MHz), ss_hot (ss, 1.71 V, 110 C,
resistors and capacitors high, 102 MHz) and ff_cold (ff, 1.89 V, -40 C, low, 98 MHz). The limits are the
specification's. Its last line was SIGNOFF OPEN: every row below is met, and what failed is in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lock_typical, lock: output frequency error over the last 20 reference cycles | 100 ppm | 0.55 | 4.05 | 0.37 | loop, whole loop on transistors |
| lock_phase: reference-to-feedback spread, last 20 cycles | 5 ps | 0.094 | 0.65 | 0.053 | loop |
| power, from the 1.8 V rail in lock (judged at tt) | 36 mW | 20.3 | (19.1) | (22.1) | loop |
| tank_low: lowest frequency of the lowest band | at most 2.35 GHz | 2.207 | 2.090 | 2.337 | vco |
| tank_high: highest frequency of the highest band | at least 2.45 GHz | 2.592 | 2.456 | 2.740 | vco |
| band_overlap: smallest overlap of adjacent bands | at least 1 MHz | 16.1 | 10.5 | 21.6 | vco |
| pushing_dc | 3 MHz/V (stretch 1.5) | 0.35 | 0.12 | 0.31 | push |
| pushing_100k | 5 MHz/V | 0.94 | 0.48 | 0.71 | push, bound from .ac |
| pushing_1m | 5 MHz/V | 1.42 | 0.59 | 1.19 | push, bound from .ac |
| pushing_10m | 5 MHz/V | 1.67 | 1.14 | 1.22 | push, transient |
| duty_cycle_corners | 47 to 53% | 49.7 | 50.6 | 48.9 | duty |
| duty_cycle, 30 mismatch seeds at tt | 47 to 53% | 48.5 to 50.7 | | | duty |
| bandwidth, phase margin, cold start, spur, jitter, model agreement | | not built | | | model (not built yet) |
| logic, flow and driver rows | | not built | | | |

The pushing rows are judged here on the schematic VCO. The specification judges them on the extracted VCO, which
waits for the layout. Pushing at 100 kHz and 1 MHz is a bound: the LDO's .ac transfer from the rail to vreg times the
VCO's pushing from vreg, plus the larger of the rail's direct paths at DC and at 10 MHz (measured with vreg held). As
transients, the 1 MHz ripple gave 4.22 MHz/V at tt in 19.5 minutes, on the VCO before its band switches were driven
from vreg, when the rail path through those gates was the larger part. It has not been repeated since. The 100 kHz
transient was not run, because one ripple period takes about ten million 1 ps steps, hours beyond the bench's 45 minute
limit. `make push-transients` runs both.

Other figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator gain, 0.4 to 1.2 V chord, over the 16 bands (MHz/V) | 43 to 64 | 36 to 53 | 51 to 73 |
| largest band step (MHz) | 29.0 | 28.2 | 29.3 |
| local gain's worst departure from its chord, 0.2 V segments (%) | 25.9 | 31.8 | 25.5 |
| VCO pushing from vreg, preset band (MHz/V) | 55.5 | 10.0 | 59.1 |
| LDO rejection at DC, 100 kHz, 1 MHz, 10 MHz (dB) | -42.7, -37.6, -33.2, -30.2 | -39.5, -32.5, -29.1, -25.7 | -44.4, -40.8, -35.3, -33.0 |
| LDO loop phase margin at 0.5 and 6 mA (degrees) | 74.2, 70.0 | 75.3, 76.4 | 72.8, 63.9 |
| bias and LDO start-up to vreg within 1%, LDO enabled 2 us after the bias (us) | 4.88 | 5.44 | 4.19 |
| output edges 20 to 80%, rise and fall (ps); buffer power (mW) | 36, 30; 6.9 | 43, 38; 5.9 | 30, 23; 7.8 |
| preset band and vtune of the loop run (V) | 6, 0.929 | 0, 0.514 | 15, 0.870 |
| phase error at the first compared edge (ps) | 502.5 | 502.6 | 502.6 |
| loop bench CPU time (minutes) | 27.7 | 26.7 | 30.5 |

In that run the LDO's loop margins were taken with a 1 nF MIM and 10 Ohm standing in for the VCO cell's bypass
network. The push bench now draws the cell's own network (13 MOS capacitors and 12 resistors), and its loop-gain
step alone, run outside CI on the same netlists, gives 73.2 and 68.6 degrees at tt, 71.2 and 71.5 at ss_hot, and
75.3 and 66.9 at ff_cold.

The loop run starts from the band and vtune that its own oscillator runs pick, with the reference edge 0.5 ns ahead
of the divider's, and runs 2 us on transistors with a fixed 8 ps maximum step. Its CPU time includes those oscillator
runs and the start-up run. At ff_cold it went past the 30 minutes after which the specification's split run serves,
and that split run, not built yet, is open in `signoff/pending`. A run of the same bench outside CI, on a quieter machine, took 21.8,
20.5 and 24.5 minutes.

![Tuning curves](doc/tuning_tt.png)

![Lock transient](doc/lock_transient_tt.png)

## Commands

```
make loop    # the loop at typical on transistors, with its figures and doc/lock_transient_tt.png
make test    # what CI runs: the unit tests, then signoff run on signoff/gaurel.toml
```

`make test` builds every netlist from its xschem schematic first. It needs ngspice, xschem, the SKY130 kit under
`$PDK_ROOT` and `signoff`, the sign-off command of this machine, which judges every row of the specification at the
typical, slow-hot and fast-cold corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every row, cell and fault not met or not built yet,
each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one folder a block: its xschem schematic, the coil's SPICE model and the analog top `gaurel_analog` |
| `rtl/` | the logic `gaurel_ctrl` in SystemVerilog, a module a file |
| `tb/` | the logic's Icarus testbenches (reset, registers, sampling, restart) |
| `model/` | the real-number SystemVerilog model of `gaurel_analog`, its build and run script, and the linear loop response |
| `benches/` | ngspice decks of the blocks, the scripts of the vco, push, loop, model and logic benches, the crossing runner, waveform measurements and behavioural stand-ins |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `doc/` | datasheet, design review, design failures, crossings, plots |
| `tests/` | unit tests of the measurement and model code, the logic bench's generated tables (`tests/cases/`) and the planted faults (`tests/faults/`) |
