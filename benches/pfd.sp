* pfd bench: reset pulse, lead and lag, dead zone, receiver edges
.param period = {1/fref}
.param edge = 0.5n
.param fdiv_edge = 40p
.param first = 1.5n
.param align = 0

* pump switch gates
.subckt pump_gates up upb dn dnb vdd_gates VSS
XMPup vdd_gates up vdd_gates vdd_gates sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNup VSS up VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPupb vdd_gates upb vdd_gates vdd_gates sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNupb VSS upb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPdn vdd_gates dn vdd_gates vdd_gates sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNdn VSS dn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPdnb vdd_gates dnb vdd_gates vdd_gates sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNdnb VSS dnb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pfd_case enable up upb dn dnb ref_pin fdiv_pin vdd_case vdd_drive VSS offset=0 duty=0.45

* reference through 50 Ohm onto the pad
Vref ref_source VSS pulse(0 {vdd} {first} {edge} {edge} {duty*period - edge} {period})
Rref ref_source ref_pin 50
Cpad ref_pin VSS 2p

* divider output stage, fed from its own supply
Vfdiv fdiv_source VSS pulse({vdd} 0 {first + align + offset} {fdiv_edge} {fdiv_edge} {period/3 - fdiv_edge} {period})
XMPdrive fdiv_pin fdiv_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNdrive fdiv_pin fdiv_source VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire fdiv_pin VSS 5f

Xpfd vdd_case VSS ref_pin fdiv_pin enable up upb dn dnb pfd

Xgates up upb dn dnb vdd_case VSS pump_gates
.ends

* linear edges straight onto both pins, crossing mid-supply together
.subckt edge_case enable up upb dn dnb ref_pin fdiv_pin vdd_case VSS rise=40p
Vref ref_pin VSS pulse(0 {vdd} {first} {rise} {rise} {0.5*period - rise} {period})
Vfdiv fdiv_pin VSS pulse(0 {vdd} {first} {rise} {rise} {period/3 - rise} {period})
Xpfd vdd_case VSS ref_pin fdiv_pin enable up upb dn dnb pfd
Xgates up upb dn dnb vdd_case VSS pump_gates
.ends

* zero error, lead 100 ps, lag 100 ps, lead 10 ps, lag 10 ps, disabled
Venable enable 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vdrive vdd_drive 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Xzero enable up0 upb0 dn0 dnb0 ref0 fdiv0 vdd0 vdd_drive 0 pfd_case offset=0
Xlead100 enable up1 upb1 dn1 dnb1 ref1 fdiv1 vdd1 vdd_drive 0 pfd_case offset=100p
Xlag100 enable up2 upb2 dn2 dnb2 ref2 fdiv2 vdd2 vdd_drive 0 pfd_case offset=-100p
Xlead10 enable up3 upb3 dn3 dnb3 ref3 fdiv3 vdd3 vdd_drive 0 pfd_case offset=10p
Xlag10 enable up4 upb4 dn4 dnb4 ref4 fdiv4 vdd4 vdd_drive 0 pfd_case offset=-10p
Xoff 0 up5 upb5 dn5 dnb5 ref5 fdiv5 vdd5 vdd_drive 0 pfd_case offset=0

* REF duty 55%, and linear 40 ps, 0.5 ns and 1 ns edges on both pins
Vdd6 vdd6 0 {vdd}
Xduty55 enable up6 upb6 dn6 dnb6 ref6 fdiv6 vdd6 vdd_drive 0 pfd_case offset=0 duty=0.55
Xedge40 enable up7 upb7 dn7 dnb7 ref7 fdiv7 vdd6 0 edge_case rise=40p
Xedge500 enable up8 upb8 dn8 dnb8 ref8 fdiv8 vdd6 0 edge_case rise=0.5n
Xedge1000 enable up9 upb9 dn9 dnb9 ref9 fdiv9 vdd6 0 edge_case rise=1n

.tran 1p {first + period + 2.5n}
.csparam period = {period}
.csparam window = {first + period - 1n}
.csparam half = {vdd/2}
.csparam align_stop = {first + 1n}
.csparam cycle_start = {first - 0.5n}
.csparam cycle_end = {first - 0.5n + period}

.control
tran 1p $&align_stop

* align the fdiv pin edge to the ref pin edge, through the pad
meas tran tref when v(ref0)=half rise=1
meas tran tfdiv when v(fdiv0)=half rise=1
let skew = tref - tfdiv
alterparam align = $&skew
reset
run

* phase at the pins and pulse widths at VDD/2
foreach k 0 1 2 3 4
  meas tran tref$k when v(ref$k)=half rise=1 td=window
  meas tran tfdiv$k when v(fdiv$k)=half rise=1 td=window
  meas tran width_up$k trig v(up$k) val=half rise=1 td=window targ v(up$k) val=half fall=1 td=window
  meas tran width_dn$k trig v(dn$k) val=half rise=1 td=window targ v(dn$k) val=half fall=1 td=window
end

* zero phase error
let reset_up = 1e12*width_up0
let reset_dn = 1e12*width_dn0
let reset_diff = reset_up - reset_dn
let reset_mismatch = abs(reset_diff)
let reset_phase = 1e12*(tfdiv0 - tref0)
echo "reset_phase_ps = $&reset_phase"
echo "reset_up_ps = $&reset_up"
echo "reset_dn_ps = $&reset_dn"
echo "reset_mismatch_ps = $&reset_mismatch"

* lead and lag of 100 ps
let lead100_phase = 1e12*(tfdiv1 - tref1)
let lead100_up = 1e12*width_up1
let lead100_dn = 1e12*width_dn1
let lead100_diff = lead100_up - lead100_dn
let lag100_phase = 1e12*(tfdiv2 - tref2)
let lag100_up = 1e12*width_up2
let lag100_dn = 1e12*width_dn2
let lag100_diff = lag100_up - lag100_dn
echo "lead100_phase_ps = $&lead100_phase"
echo "lead100_up_ps = $&lead100_up"
echo "lead100_dn_ps = $&lead100_dn"
echo "lead100_diff_ps = $&lead100_diff"
let lead100_step = lead100_diff - reset_diff
echo "lead100_step_ps = $&lead100_step"
echo "lag100_phase_ps = $&lag100_phase"
echo "lag100_up_ps = $&lag100_up"
echo "lag100_dn_ps = $&lag100_dn"
echo "lag100_diff_ps = $&lag100_diff"
let lag100_step = lag100_diff - reset_diff
echo "lag100_step_ps = $&lag100_step"

* 10 ps either way, width difference against the zero case
let lead10_phase = 1e12*(tfdiv3 - tref3)
let lead10_step = 1e12*(width_up3 - width_dn3) - reset_diff
let lag10_phase = 1e12*(tfdiv4 - tref4)
let lag10_step = 1e12*(width_up4 - width_dn4) - reset_diff
let dead_zone = vector(2)
let dead_zone[0] = abs(lead10_step - lead10_phase)
let dead_zone[1] = abs(lag10_step - lag10_phase)
let dead_zone_error = vecmax(dead_zone)
echo "lead10_phase_ps = $&lead10_phase"
echo "lead10_step_ps = $&lead10_step"
echo "lag10_phase_ps = $&lag10_phase"
echo "lag10_step_ps = $&lag10_step"
echo "dead_zone_error_ps = $&dead_zone_error"

* complementary outputs, zero case
meas tran up_rise when v(up0)=half rise=1 td=window
meas tran upb_fall when v(upb0)=half fall=1 td=window
meas tran up_fall when v(up0)=half fall=1 td=window
meas tran upb_rise when v(upb0)=half rise=1 td=window
meas tran dn_rise when v(dn0)=half rise=1 td=window
meas tran dnb_fall when v(dnb0)=half fall=1 td=window
meas tran dn_fall when v(dn0)=half fall=1 td=window
meas tran dnb_rise when v(dnb0)=half rise=1 td=window
let skews = vector(4)
let skews[0] = 1e12*abs(up_rise - upb_fall)
let skews[1] = 1e12*abs(up_fall - upb_rise)
let skews[2] = 1e12*abs(dn_rise - dnb_fall)
let skews[3] = 1e12*abs(dn_fall - dnb_rise)
let output_skew = vecmax(skews)
echo "output_skew_ps = $&output_skew"
meas tran up_cross_rise when v(up0)=v(upb0) rise=1 td=window
meas tran up_cross_fall when v(up0)=v(upb0) fall=1 td=window
meas tran dn_cross_rise when v(dn0)=v(dnb0) rise=1 td=window
meas tran dn_cross_fall when v(dn0)=v(dnb0) fall=1 td=window
meas tran v_up_cross_rise find v(up0) at=up_cross_rise
meas tran v_up_cross_fall find v(up0) at=up_cross_fall
meas tran v_dn_cross_rise find v(dn0) at=dn_cross_rise
meas tran v_dn_cross_fall find v(dn0) at=dn_cross_fall
let crossing = vector(4)
let crossing[0] = v_up_cross_rise
let crossing[1] = v_up_cross_fall
let crossing[2] = v_dn_cross_rise
let crossing[3] = v_dn_cross_fall
let crossing_low = vecmin(crossing)
let crossing_high = vecmax(crossing)
echo "crossing_low_v = $&crossing_low"
echo "crossing_high_v = $&crossing_high"

* receiver delays, pin at mid-supply to the output it sets
foreach k 7 8 9
  meas tran pin_ref$k when v(ref$k)=half rise=1 td=window
  meas tran pin_fdiv$k when v(fdiv$k)=half rise=1 td=window
  meas tran set_up$k when v(up$k)=half rise=1 td=window
  meas tran set_dn$k when v(dn$k)=half rise=1 td=window
end
let ref_delay_40 = 1e12*(set_up7 - pin_ref7)
let ref_delay_500 = 1e12*(set_up8 - pin_ref8)
let ref_delay_1000 = 1e12*(set_up9 - pin_ref9)
let ref_delay_pad = 1e12*(up_rise - tref0)
let fdiv_delay_40 = 1e12*(set_dn7 - pin_fdiv7)
let fdiv_delay_500 = 1e12*(set_dn8 - pin_fdiv8)
let fdiv_delay_1000 = 1e12*(set_dn9 - pin_fdiv9)
let fdiv_delay_driver = 1e12*(dn_rise - tfdiv0)
let ref_edge_shift = abs(ref_delay_500 - ref_delay_40)
let fdiv_edge_shift = abs(fdiv_delay_500 - fdiv_delay_40)
let ref_pad_shift = ref_delay_pad - ref_delay_40
let ref_slow_shift = ref_delay_1000 - ref_delay_40
let fdiv_slow_shift = fdiv_delay_1000 - fdiv_delay_40
let matches = vector(3)
let matches[0] = 1e12*abs(set_up7 - set_dn7)
let matches[1] = 1e12*abs(set_up8 - set_dn8)
let matches[2] = 1e12*abs(set_up9 - set_dn9)
let receiver_match = vecmax(matches)
echo "ref_delay_40_ps = $&ref_delay_40"
echo "ref_delay_500_ps = $&ref_delay_500"
echo "ref_delay_1000_ps = $&ref_delay_1000"
echo "ref_delay_pad_ps = $&ref_delay_pad"
echo "fdiv_delay_40_ps = $&fdiv_delay_40"
echo "fdiv_delay_500_ps = $&fdiv_delay_500"
echo "fdiv_delay_1000_ps = $&fdiv_delay_1000"
echo "fdiv_delay_driver_ps = $&fdiv_delay_driver"
echo "ref_edge_shift_ps = $&ref_edge_shift"
echo "fdiv_edge_shift_ps = $&fdiv_edge_shift"
echo "ref_pad_shift_ps = $&ref_pad_shift"
echo "ref_slow_shift_ps = $&ref_slow_shift"
echo "fdiv_slow_shift_ps = $&fdiv_slow_shift"
echo "receiver_match_ps = $&receiver_match"

* REF duty 55%, zero error
meas tran width_up6 trig v(up6) val=half rise=1 td=window targ v(up6) val=half fall=1 td=window
meas tran width_dn6 trig v(dn6) val=half rise=1 td=window targ v(dn6) val=half fall=1 td=window
let duty55_up = 1e12*width_up6
let duty55_dn = 1e12*width_dn6
let duty55_step = duty55_up - duty55_dn - reset_diff
echo "duty55_up_ps = $&duty55_up"
echo "duty55_dn_ps = $&duty55_dn"
echo "duty55_step_ps = $&duty55_step"

* supply current over one reference cycle
meas tran idd avg i(Vdd0) from=cycle_start to=cycle_end
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"

* pfd_en low
meas tran off_up max v(up5) from=1n
meas tran off_dn max v(dn5) from=1n
meas tran off_upb min v(upb5) from=1n
meas tran off_dnb min v(dnb5) from=1n
let disabled = vector(4)
let disabled[0] = off_upb - off_up
let disabled[1] = off_upb - off_dn
let disabled[2] = off_dnb - off_up
let disabled[3] = off_dnb - off_dn
let disabled_swing = vecmin(disabled)
echo "disabled_swing_v = $&disabled_swing"
.endc
.end
