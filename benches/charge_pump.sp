* charge pump with loop filter: currents, mismatch, trim, calibration levels
Xcp VDD 0 VBG ib_cp ib_rep v04 v08 up upb dn dnb icp0 icp1 icp2 icp3 cal_en cal_level0 cal_level1 vpump charge_pump
Vsense vpump vtune 0
Xlf vtune 0 loop_filter

* varactor load of the VCO: 2 pF, a little under the 2.4 to 3.2 pF that the VCO measured on vtune
XCvco vtune 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* supplies and bias cell outputs
* ib_cp is a fixed 20 uA sink here, so Icp does not follow the VBG/R of the bias cell over the resistor corner
Vdd VDD 0 {vdd}
Vbg VBG 0 {vbg}
Iibcp ib_cp 0 20u
Iibrep ib_rep 0 20u
V04 v04 0 {vbg/3}
V08 v08 0 {2*vbg/3}

* PFD outputs through the driver's resistance
Vup ups 0 0
Vupb upbs 0 {vdd}
Vdn dns 0 0
Vdnb dnbs 0 {vdd}
Rup ups up 300
Rupb upbs upb 300
Rdn dns dn 300
Rdnb dnbs dnb 300

* control bits
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vcal cal_ens 0 0
Vl0 cal_level0s 0 0
Vl1 cal_level1s 0 0
Rcal cal_ens cal_en 1k
Rl0 cal_level0s cal_level0 1k
Rl1 cal_level1s cal_level1 1k

* vtune held by the bench for the current sweeps, released for the calibration run
* Rhold holds vtune in op, dc and ac, since ngspice leaves the switch open in ac. It is opened before
* the transient, in which the switch holds vtune at 1.3 V until 50 ns.
Vvt vhold 0 0.8 ac 1
Rhold vhold vtune 1m
Shold vhold vtune hold 0 bench_switch
Vhold hold 0 1
.model bench_switch sw vt=0.5 vh=0 ron=1m roff=1e15

.control
set noaskquit

* idle supply current and capacitance on vtune at code 8
op
let idle = -i(Vdd)*1e6
echo "idle_vdd_ua = $&idle"
let vddop = v(VDD)
set vh = "$&vddop"
ac lin 1 10e6 10e6
let cpump = -imag(i(Vsense))/(2*pi*10e6)*1e15
echo "pump_vtune_cap_ff = $&cpump"

* up and dn currents over vtune 0.35 to 1.30 V at every code
set mmax = 0
set stepmax = 0
set monotonic = 1
set iprev = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  op
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  set s0 = "$&b0"
  set s1 = "$&b1"
  set s2 = "$&b2"
  set s3 = "$&b3"
  alter Vicp0 dc = $s0*$vh
  alter Vicp1 dc = $s1*$vh
  alter Vicp2 dc = $s2*$vh
  alter Vicp3 dc = $s3*$vh
  alter Vup dc = $vh
  alter Vupb dc = 0
  alter Vdn dc = 0
  alter Vdnb dc = $vh
  dc Vvt 0.35 1.3 0.05
  let iup = i(Vsense)*1e6
  set upplot = $curplot
  alter Vup dc = 0
  alter Vupb dc = $vh
  alter Vdn dc = $vh
  alter Vdnb dc = 0
  dc Vvt 0.35 1.3 0.05
  let idn = -i(Vsense)*1e6
  let iup = {$upplot}.iup
  let mm = 200*(iup - idn)/(iup + idn)
  let mabs = vecmax(abs(mm))
  let imid = (iup[9] + idn[9])/2
  if $code = 0 | $code = 8 | $code = 15
    let u1 = iup[0]
    let u2 = iup[9]
    let u3 = iup[19]
    let d1 = idn[0]
    let d2 = idn[9]
    let d3 = idn[19]
    echo "icp_up_c{$code}_v035_ua = $&u1"
    echo "icp_up_c{$code}_v080_ua = $&u2"
    echo "icp_up_c{$code}_v130_ua = $&u3"
    echo "icp_dn_c{$code}_v035_ua = $&d1"
    echo "icp_dn_c{$code}_v080_ua = $&d2"
    echo "icp_dn_c{$code}_v130_ua = $&d3"
    echo "mismatch_c{$code}_pct = $&mabs"
  end
  echo "icp_c{$code}_v080_ua = $&imid"
  if mabs > $mmax
    set mmax = "$&mabs"
  end
  if $code > 0
    let step = 100*(imid - $iprev)/$iprev
    if step > $stepmax
      set stepmax = "$&step"
    end
    if step <= 0
      set monotonic = 0
    end
  end
  set iprev = "$&imid"
  alter Vdn dc = 0
  alter Vdnb dc = $vh
end
echo "mismatch_max_pct = $mmax"
echo "icp_step_max_pct = $stepmax"
echo "icp_monotonic = $monotonic"

* calibration levels forced onto the filter, vtune released by the bench from 1.3 V at 50 ns
alter Vicp0 dc = 0
alter Vicp1 dc = 0
alter Vicp2 dc = 0
alter Vicp3 dc = $vh
alter Vup dc = 0
alter Vupb dc = $vh
alter Vdn dc = 0
alter Vdnb dc = $vh
alter Vvt dc = 1.3
alter Rhold resistance = 1e15
alter @Vhold[pwl] = [ 0 1 50n 1 51n 0 ]
alter @Vcal[pwl] = [ 0 0 0.1u 0 0.1002u $vh ]
alter @Vl0[pwl] = [ 0 0 2.1u 0 2.1002u $vh 4.1u $vh 4.1002u 0 ]
alter @Vl1[pwl] = [ 0 0 4.1u 0 4.1002u $vh ]
tran 2n 6.1u
meas tran cal_v04 find v(vtune) at=2.05u
meas tran cal_v08 find v(vtune) at=4.05u
meas tran cal_v12 find v(vtune) at=6.05u
let e04 = abs(v(vtune) - v(v04))
let e08 = abs(v(vtune) - v(v08))
let e12 = abs(v(vtune) - v(VBG))
meas tran t04 when e04=0.01 fall=last from=0.1u to=2.05u
meas tran t08 when e08=0.01 fall=last from=2.1u to=4.05u
meas tran t12 when e12=0.01 fall=last from=4.1u to=6.05u
let err04 = abs(cal_v04 - v(v04)[0])*1e3
let err08 = abs(cal_v08 - v(v08)[0])*1e3
let err12 = abs(cal_v12 - v(VBG)[0])*1e3
let set04 = (t04 - 0.1u)*1e9
let set08 = (t08 - 2.1u)*1e9
let set12 = (t12 - 4.1u)*1e9
echo "cal_v04 = $&cal_v04"
echo "cal_v08 = $&cal_v08"
echo "cal_v12 = $&cal_v12"
echo "cal_err04_mv = $&err04"
echo "cal_err08_mv = $&err08"
echo "cal_err12_mv = $&err12"
echo "cal_settle04_ns = $&set04"
echo "cal_settle08_ns = $&set08"
echo "cal_settle12_ns = $&set12"
.endc
.end
