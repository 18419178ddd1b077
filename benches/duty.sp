Gaurel output clock from the VCO into the ADC clock pin

* rail, reference and enables
vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vbg vbg_source 0 {vbg}
rvbg vbg_source vbg 100
ven enable 0 {vdd}
vtune vtune 0 0.8

* band 8, the middle of the bank
vband3 band3 0 {vdd}
vband_low band_low 0 0

xbias vdd 0 vbg enable ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
xldo vdd 0 vbg ib_ldo enable vreg ldo
xvco vreg 0 vtune v035 band_low band_low band_low band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc vdd 0 div2 0 div4 div2_tspc
xout_buffer vdd_buffer 0 vbg ib_buf enable tank_p tank_n clkout out_buffer
cadc clkout 0 200f

.include $ROOT/circuits/coil/coil.spice

* start from the balanced operating point with a 1.7 pC kick, about the tank's charge at its typical 0.77 V.
* An .ic across the tank charged the coupling capacitors of the buffer, divider and varactors off balance,
* and they took over 10 ns to bleed back through their bias resistors.
ikick tank_n tank_p pwl(0 0 10p 172m 20p 0)

* 2 ps is about 200 steps a cycle; against 1 ps it moved duty by under 0.003% and the edges by under 0.04 ps
.tran 2p 12n 0 2p

* ten cycles from 7 ns, duty from two successive high pulses
.meas tran t_rise1 when v(clkout)={0.5*vdd} rise=1 td=7n
.meas tran t_rise2 when v(clkout)={0.5*vdd} rise=2 td=7n
.meas tran t_rise11 when v(clkout)={0.5*vdd} rise=11 td=7n
.meas tran t_fall1 when v(clkout)={0.5*vdd} fall=1 td=7n
.meas tran t_fall2 when v(clkout)={0.5*vdd} fall=2 td=7n
.meas tran t_fall3 when v(clkout)={0.5*vdd} fall=3 td=7n
.meas tran high_time param='t_fall1 > t_rise1 ? t_fall2-t_rise2+t_fall1-t_rise1 : t_fall3-t_rise2+t_fall2-t_rise1'
.meas tran period param='(t_rise11-t_rise1)/10'
.meas tran duty_pct param='100*high_time/2/period'
.meas tran f_ghz param='1e-9/period'

* 20 to 80% edges
.meas tran t_low_rise when v(clkout)={0.2*vdd} rise=1 td=7n
.meas tran t_high_rise1 when v(clkout)={0.8*vdd} rise=1 td=7n
.meas tran t_high_rise2 when v(clkout)={0.8*vdd} rise=2 td=7n
.meas tran t_high_fall when v(clkout)={0.8*vdd} fall=1 td=7n
.meas tran t_low_fall1 when v(clkout)={0.2*vdd} fall=1 td=7n
.meas tran t_low_fall2 when v(clkout)={0.2*vdd} fall=2 td=7n
.meas tran rise_ps param='1e12*(t_high_rise1 > t_low_rise ? t_high_rise1-t_low_rise : t_high_rise2-t_low_rise)'
.meas tran fall_ps param='1e12*(t_low_fall1 > t_high_fall ? t_low_fall1-t_high_fall : t_low_fall2-t_high_fall)'

* buffer power, about ten cycles
.meas tran buffer_current avg i(vdd_buffer) from=7n to=11n
.meas tran buffer_power_mw param='-buffer_current*vdd*1e3'

.end
