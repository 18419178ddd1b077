out_buffer duty, edges and power into the ADC clock pin

* supplies, bias sink and enable
Vdd vdd 0 {vdd}
Vbg vbg 0 {vbg}
Ven out_en 0 {vdd}

* bias output stand-in, an nfet sink of 20 uA as the bias cell has it
Iref vdd sink_gate 20u
Xsink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
Xsink ib_buf sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* tank stand-in, 0.4 V peak a side at 2.4 GHz through 50 Ohm
Vtank_p tank_p 0 sin(0 0.4 2.4g)
Vtank_n tank_n 0 sin(0 -0.4 2.4g)
Rtank_p tank_p in_p 50
Rtank_n tank_n in_n 50

Xbuf vdd 0 vbg ib_buf out_en in_p in_n clkout out_buffer
Cadc clkout 0 200f

.tran 1p 13n 0 1p

* ten cycles from 8 ns, duty from two successive high pulses
.meas tran t_rise1 when v(clkout)={0.5*vdd} rise=1 td=8n
.meas tran t_rise2 when v(clkout)={0.5*vdd} rise=2 td=8n
.meas tran t_rise11 when v(clkout)={0.5*vdd} rise=11 td=8n
.meas tran t_fall1 when v(clkout)={0.5*vdd} fall=1 td=8n
.meas tran t_fall2 when v(clkout)={0.5*vdd} fall=2 td=8n
.meas tran t_fall3 when v(clkout)={0.5*vdd} fall=3 td=8n
.meas tran high_time param='t_fall1 > t_rise1 ? t_fall2-t_rise2+t_fall1-t_rise1 : t_fall3-t_rise2+t_fall2-t_rise1'
.meas tran duty_pct param='100*high_time/2/((t_rise11-t_rise1)/10)'
.meas tran t_low_rise when v(clkout)={0.2*vdd} rise=1 td=8n
.meas tran t_high_rise1 when v(clkout)={0.8*vdd} rise=1 td=8n
.meas tran t_high_rise2 when v(clkout)={0.8*vdd} rise=2 td=8n
.meas tran t_high_fall when v(clkout)={0.8*vdd} fall=1 td=8n
.meas tran t_low_fall1 when v(clkout)={0.2*vdd} fall=1 td=8n
.meas tran t_low_fall2 when v(clkout)={0.2*vdd} fall=2 td=8n
.meas tran rise_time param='t_high_rise1 > t_low_rise ? t_high_rise1-t_low_rise : t_high_rise2-t_low_rise'
.meas tran fall_time param='t_low_fall1 > t_high_fall ? t_low_fall1-t_high_fall : t_low_fall2-t_high_fall'
.meas tran rise_ps param='rise_time*1e12'
.meas tran fall_ps param='fall_time*1e12'
.meas tran supply_current avg i(Vdd) from=8n to=12.1667n
.meas tran power_mw param='(-supply_current-20u)*vdd*1e3'

.end
