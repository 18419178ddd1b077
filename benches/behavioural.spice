* Gaurel behavioural stand-ins, with the ports of the cells they replace; never part of the IP

.subckt bias_behavioural VDD VSS VBG bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08
bib_ldo ib_ldo VSS i = 20u * tanh(v(ib_ldo, VSS) / 0.05)
bib_cp ib_cp VSS i = 20u * tanh(v(ib_cp, VSS) / 0.05)
bib_rep ib_rep VSS i = 20u * tanh(v(ib_rep, VSS) / 0.05)
bib_cml ib_cml VSS i = 20u * tanh(v(ib_cml, VSS) / 0.05)
bib_buf ib_buf VSS i = 20u * tanh(v(ib_buf, VSS) / 0.05)
* the varactor and tail string's top, as the bias cell's string seen from the vco cell
evladder vladder_source VSS VBG VSS 0.66667
rvladder vladder_source vladder 200k
ev04 v04 VSS VBG VSS 0.33333
ev08 v08 VSS VBG VSS 0.66667
.ends bias_behavioural

.subckt ldo_behavioural VDD VSS VBG ib_ldo ldo_en vreg
evreg vreg_source VSS VBG VSS 1.125
rvreg vreg_source vreg 0.5
.ends ldo_behavioural

* oscillator: f0 at vtune 0.8 V, kv in Hz/V, a trapezoid of the tank's swing on each side
.subckt vco_behavioural vreg VSS vtune v035 band0 band1 band2 band3 tank_p tank_n f0=2.4e9 kv=55e6 swing=0.5
aoscillator vtune clock oscillator
.model oscillator d_osc(cntl_array=[-1 3] freq_array=[{f0 - 1.8 * kv} {f0 + 2.2 * kv}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ainvert clock clock_bar inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adrive [clock clock_bar] [tank_p_source tank_n_source] drive
.model drive dac_bridge(out_low={-swing} out_high={swing} t_rise=100e-12 t_fall=100e-12)
rtank_p tank_p_source tank_p 100
rtank_n tank_n_source tank_n 100
.ends vco_behavioural

.subckt div2_cml_behavioural VDD VSS VBG ib_cml in_p in_n out vdd=1.8 delay=50e-12
bdifference difference VSS v = v(in_p) - v(in_n)
asense [difference] [clock] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adivide clock half divide
.model divide d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
aout [half] [out] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends div2_cml_behavioural

.subckt div2_tspc_behavioural VDD VSS clk rst out vdd=1.8 delay=60e-12
asense [clk] [clock] sense
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
adivide clock half divide
.model divide d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
aout [half] [out] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends div2_tspc_behavioural

.subckt div6_tspc_behavioural VDD VSS clk rst fcnt out vdd=1.8 delay=60e-12
asense [clk] [clock] sense
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
ahalf clock half halve
.model halve d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
athird half third divide
.model divide d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay={delay} fall_delay={delay})
aout [half third] [fcnt out] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends div6_tspc_behavioural

* tri-state phase detector with a 200 ps reset path
.subckt pfd_behavioural VDD VSS ref fdiv pfd_en up upb dn dnb vdd=1.8
asense [ref fdiv pfd_en] [ref_edge fdiv_edge enable] sense
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
ahigh high source_high
.model source_high d_pullup(load=1e-12)
alow low source_low
.model source_low d_pulldown(load=1e-12)
aup high ref_edge low clear up_state up_bar flop
adn high fdiv_edge low clear dn_state dn_bar flop
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
aboth [up_state dn_state] both both_high
.model both_high d_and(rise_delay=200e-12 fall_delay=20e-12)
adisabled enable disabled inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aclear [both disabled] clear either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [up_state up_bar dn_state dn_bar] [up upb dn dnb] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends pfd_behavioural

* pump of 29 uA x (16 + code); in calibration it forces vtune to its level instead
.subckt charge_pump_behavioural VDD VSS VBG ib_cp ib_rep v04 v08 up upb dn dnb icp0 icp1 icp2 icp3
+ cal_en cal_level0 cal_level1 vtune vdd=1.8
.param half = {vdd / 2}
bpump VSS vtune i = (v(cal_en) < half) * 29e-6 * (16 + (v(icp0) > half) + 2 * (v(icp1) > half)
+ + 4 * (v(icp2) > half) + 8 * (v(icp3) > half)) * ((v(up) > half) - (v(dn) > half))
bforce VSS vtune i = (v(cal_en) > half) * 1e-2 * ((v(cal_level1) > half) * v(VBG)
+ + (v(cal_level1) < half) * ((v(cal_level0) > half) * v(v08) + (v(cal_level0) < half) * v(v04)) - v(vtune))
.ends charge_pump_behavioural

.subckt out_buffer_behavioural VDD VSS VBG ib_buf out_en in_p in_n clkout vdd=1.8
bdifference difference VSS v = v(in_p) - v(in_n)
asense [difference] [clock] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
aout [clock] [clkout_source] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
rout clkout_source clkout 20
.ends out_buffer_behavioural
