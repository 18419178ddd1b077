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

@@RESULTS@@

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
| `doc/` | design review, design failures, datasheet plots |
| `tests/` | unit tests of the measurement code |
