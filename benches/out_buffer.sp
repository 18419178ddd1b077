out_buffer duty, edges and power into the ADC clock pin, from the bias cell

.param fin={24*fref} vdiff=0.3

* The tank as a source at 24 x fref behind 150 Ohm a side, half the parallel resistance of the 2 nH, Q 10 coil.
* Runs at 300 mVpp differential, the VCO's smallest swing over its bands, and at 1.2 and 2.0 Vpp, its range in lock.
VTP tank_p_src 0 sin(0 {vdiff/4} {fin})
VTN tank_n_src 0 sin(0 {-vdiff/4} {fin})
RTP tank_p_src in_p 150
RTN tank_n_src in_n 150

* supplies, enables from the logic
Vdd vdd 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vbg vbg_src 0 {vbg}
Rbg vbg_src vbg 100
Ven en_src 0 {vdd}
Ren en_src enable 1k

* bias cell; outputs other than ib_buf into their receivers' diodes
Xbias vdd 0 vbg enable ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
Xd_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
Xd_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
Xd_rep ib_rep ib_rep vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
Xd_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
Cl1 v035 0 100f
Cl2 v04 0 100f
Cl3 v08 0 100f

Xbuf vdd_buf 0 vbg ib_buf enable in_p in_n clkout out_buffer
Cadc clkout 0 200f

.csparam period_in = {1/fin}
.csparam rail = {vdd}

.control
set num_threads=1
let level_mid = 0.5 * rail
let level_low = 0.2 * rail
let level_high = 0.8 * rail

* ten cycles from 8 ns at each swing
foreach swing_text 0.3 1.2 2.0
  alterparam vdiff = $swing_text
  reset
  tran 1p 13n 0 1p
  let tag = $swing_text * 1000
  * a failed meas keeps its old value, so each one starts from zero
  let t_rise1 = 0
  let t_rise11 = 0
  let t_fall1 = 0
  let t_rise2 = 0
  let t_fall2 = 0
  let t_low_rise = 0
  let t_high_rise = 0
  let t_high_fall = 0
  let t_low_fall = 0
  meas tran t_rise1 when v(clkout)=$&level_mid rise=1 td=8n
  meas tran t_rise11 when v(clkout)=$&level_mid rise=11 td=8n
  meas tran t_fall1 when v(clkout)=$&level_mid fall=1 td=$&t_rise1
  meas tran t_rise2 when v(clkout)=$&level_mid rise=2 td=8n
  meas tran t_fall2 when v(clkout)=$&level_mid fall=1 td=$&t_rise2
  let period = (t_rise11 - t_rise1) / 10
  let duty_pct = 100 * ((t_fall1 - t_rise1) + (t_fall2 - t_rise2)) / 2 / period
  let f_ratio = period / period_in
  meas tran t_low_rise when v(clkout)=$&level_low rise=1 td=8n
  meas tran t_high_rise when v(clkout)=$&level_high rise=1 td=$&t_low_rise
  meas tran t_high_fall when v(clkout)=$&level_high fall=1 td=8n
  meas tran t_low_fall when v(clkout)=$&level_low fall=1 td=$&t_high_fall
  let rise_ps = 1e12 * (t_high_rise - t_low_rise)
  let fall_ps = 1e12 * (t_low_fall - t_high_fall)
  meas tran buffer_current avg i(vdd_buf) from=$&t_rise1 to=$&t_rise11
  let power_mw = -buffer_current * rail * 1e3
  meas tran vin_max max v(in_p) from=8n
  meas tran vin_min min v(in_p) from=8n
  let input_mvpp = 2e3 * (vin_max - vin_min)
  echo "input_mvpp_$&tag = $&input_mvpp"
  echo "period_ratio_$&tag = $&f_ratio"
  echo "duty_pct_$&tag = $&duty_pct"
  echo "rise_ps_$&tag = $&rise_ps"
  echo "fall_ps_$&tag = $&fall_ps"
  echo "power_mw_$&tag = $&power_mw"
end

* input capacitance a side at 1.2 Vpp, from the fundamental of the tank current, in three short runs with the rail
* (bias cell and buffer) at its low, nominal and high values
alterparam vdiff = 1.2
reset
foreach step -1 0 1
  let rail_v = rail + 0.09 * $step
  alter Vdd dc = $&rail_v
  alter Vdd_buf dc = $&rail_v
  tran 1p 16n 0 2p
  let w = 2 * 3.14159265358979 / period_in
  let t_end = 6e-9 + floor(10e-9 / period_in) * period_in
  let vc = v(in_p) * cos(w * time)
  let vs = v(in_p) * sin(w * time)
  let ic = -i(VTP) * cos(w * time)
  let is = -i(VTP) * sin(w * time)
  meas tran vre integ vc from=6n to=$&t_end
  meas tran vim integ vs from=6n to=$&t_end
  meas tran ire integ ic from=6n to=$&t_end
  meas tran iim integ is from=6n to=$&t_end
  let cin = (ire * vim - iim * vre) / (vre^2 + vim^2) / w * 1e15
  if $step < 0
    set cin_low = "$&cin"
  end
  if $step = 0
    set cin_mid = "$&cin"
  end
  if $step > 0
    set cin_high = "$&cin"
  end
end
let cin_ff = $cin_mid
let cin_slope_ff_per_v = ($cin_high - $cin_low) / 0.18
echo "cin_ff = $&cin_ff"
echo "cin_slope_ff_per_v = $&cin_slope_ff_per_v"
.endc
.end
