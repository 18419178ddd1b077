Gaurel datasheet
================

Gaurel multiplies a 98 to 102 MHz reference by 24 into the 2.4 GS/s ADC's clock pin. The loop is a type II, third
order charge-pump PLL. The PFD compares the reference with fvco/24, the pump steers 34.5 uA x (16 + icp) into a passive
filter, and the filter's voltage tunes nfet varactors on a PMOS cross-coupled LC tank. A 4-bit MIM bank sets the band.
The tank runs from its own 1.35 V LDO, whose error amplifier and bypass series resistor keep the frequency flat against
the 1.8 V rail. Figures below are from schematic simulations, and each names its run.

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
       behind 1.2 pF MIM and 1.5 kOhm gate resistors. A binary MIM bank with switches driven from vreg, the fixed
       tank capacitor in two halves with swapped plates, bottom-plate and routing estimates as wire loads (37 and
       20 fF a side, 50 fF on vtune), and the LDO's 1 nF bypass in series with 10 Ohm.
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
       1.18 V), a matching amplifier that keeps up and down equal at vtune, and a two-stage replica buffer that also
       forces the calibration levels and sinks a full code-15 current.
   * - loop_filter
     - 8 kOhm res_high_po, 47 pF MIM to the zero, 0.25 pF MIM on vtune. The varactors add 2.9 to 4.2 pF on vtune.
   * - pfd
     - nine-NAND tri-state PFD with mirrored reset detection, matched three-inverter receivers, a reset path of 160 to
       290 ps over corners.
   * - div2_cml
     - AC-coupled CML divider with a preamp of gain 3, input common mode from VBG, and a CML-to-CMOS converter.
   * - div2_tspc, div6_tspc
     - TSPC divide-by-2, and divide-by-2 (fcnt) then divide-by-3 (fdiv), with reset.
   * - out_buffer
     - AC-coupled CML stage from VBG, self-biased CML-to-CMOS converters on both sides, and a tapered chain joined by
       cross-coupled pairs into 200 fF.

Loop
----

With R = 8 kOhm, C1 = 47 pF and about 3 pF on vtune, a linear calculation at 55 MHz/V and 696 uA gives a crossover of
1.89 MHz and 61 degrees of margin, with 2.5 ns of loop delay. The gain trim moves the pump current by 6.25% a code at
most. The real-number model that fits these figures at each corner is not built yet.

On transistors (loop bench in the sign-off run, schematic, 2 us from a 0.5 ns phase error) the loop locks at every
corner: the output frequency over the last 20 reference cycles is within 0.55 ppm at tt, 4.0 ppm at ss_hot and
0.37 ppm at ff_cold, with the reference-to-feedback spread under 0.7 ps, and the phase error settles within about
0.7 us (see the lock transient plot in the README). Power in lock at tt is 20.3 mW from the 1.8 V rail, output buffer
into 200 fF and LDO included.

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
predicted lock point, when CTRL bit 4 is set) and sets icp = round(2420 / D) - 16, clamped to 0 to 15, where D is the
count difference. The fcnt counters are 4 bits wide and Gray-coded in a second register stage, and the reference
domain samples them through two-flop synchronisers on its falling edge and adds each cycle's advance.
