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

Every figure below is from schematic simulations on the SKY130 kit (no block is drawn yet), in the sign-off's
benches at the named corner: tt (1.8 V, 25 C, 100 MHz), ss_hot (ss, 1.71 V, 110 C, resistors and capacitors high,
102 MHz) and ff_cold (ff, 1.89 V, -40 C, low, 98 MHz). The figures were read from runs of each bench at each
corner on 2026-12-22 (the loop, vco and push benches through `model/corner.py` and `model/push.py` with the corner's
sign-off header, the duty bench through `signoff sim`). The limits are the specification's.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lock_typical, lock: output frequency error over the last 20 reference cycles | 100 ppm | 1.01 | 3.48 | 0.067 | loop, whole loop on transistors |
| lock_phase: reference-to-feedback spread, last 20 cycles | 5 ps | 0.11 | 0.62 | 0.038 | loop |
| power, from the 1.8 V rail in lock (judged at tt) | 36 mW | 20.7 | (19.4) | (22.8) | loop |
| tank_low: lowest frequency of the lowest band | at most 2.35 GHz | 2.207 | 2.091 | 2.337 | vco |
| tank_high: highest frequency of the highest band | at least 2.45 GHz | 2.592 | 2.456 | 2.739 | vco |
| band_overlap: smallest overlap of adjacent bands | at least 1 MHz | 16.6 | 11.1 | 21.9 | vco |
| pushing_dc | 3 MHz/V (stretch 1.5) | 0.28 | 0.02 | 0.30 | push |
| pushing_100k | 5 MHz/V | 0.83 | 0.26 | 0.70 | push, bound from .ac |
| pushing_1m | 5 MHz/V | 1.27 | 0.27 | 1.16 | push, bound from .ac |
| pushing_10m | 5 MHz/V | 1.57 | 0.69 | 1.18 | push, transient |
| duty_cycle_corners | 47 to 53% | 49.7 | 50.6 | 48.9 | duty |
| duty_cycle, 30 mismatch seeds at tt | 47 to 53% | 48.5 to 50.7 | | | duty |
| bandwidth, phase margin, cold start, spur, jitter, model agreement | | not built | | | model (not built yet) |
| logic, flow and driver rows | | not built | | | |

The vco, push and duty benches were run with the pushing rows on the schematic VCO. The specification judges pushing
on the extracted VCO, which waits for the layout. Pushing at 100 kHz and 1 MHz is a bound: the LDO's .ac transfer
from the rail to vreg times the VCO's pushing from vreg, plus the larger of the rail's direct paths at DC and at
10 MHz (measured with vreg held). As transients, the 1 MHz ripple gave 4.22 MHz/V at tt in 19.5 minutes, on the
VCO before its band switches were driven from vreg, whose rail path was then the larger part. The 100 kHz transient
was not run: one ripple period takes about ten million 1 ps steps, hours beyond the bench's 45 minute limit.
`make push-transients` runs both.

Other figures of the same runs:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator gain, 0.4 to 1.2 V chord, over the 16 bands (MHz/V) | 44 to 64 | 36 to 54 | 51 to 73 |
| largest band step (MHz) | 28.7 | 27.9 | 29.0 |
| local gain's worst departure from its chord, 0.2 V segments (%) | 24.8 | 32.7 | 24.9 |
| VCO pushing from vreg, preset band (MHz/V) | 54.0 | 1.6 | 58.4 |
| LDO rejection at DC, 100 kHz, 1 MHz, 10 MHz (dB) | -44.4, -38.6, -34.0, -30.5 | -42.7, -33.9, -30.4, -26.0 | -44.9, -41.2, -35.7, -33.2 |
| LDO loop phase margin at 0.5 and 6 mA (degrees) | 73.7, 69.1 | 74.6, 76.0 | 72.5, 63.2 |
| bias and LDO start-up to vreg within 1%, LDO enabled 2 us after the bias (us) | 4.83 | 5.37 | 4.16 |
| preset band and vtune of the loop run (V) | 6, 0.931 | 0, 0.514 | 15, 0.871 |
| loop bench CPU time (minutes) | 21.8 | 20.5 | 24.5 |

The loop run starts from the band and vtune that its own oscillator runs pick, with the reference edge 0.5 ns ahead
of the divider's, and runs 2 us on transistors with a fixed 8 ps maximum step. Every corner's run stays under the
30 minutes past which the specification's split run would serve.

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
| `benches/` | ngspice decks of the blocks |
| `model/` | the loop and oscillator bench script (`corner.py`), waveform measurements and behavioural stand-ins |
| `signoff/` | the sign-off configuration, its locked limits and the open items |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | unit tests of the measurement code |
