* charge pump with loop filter: currents over vtune, matching, replica buffer, charge per pulse, calibration levels
Xcp VDD 0 VBG ib_cp ib_rep v04 v08 up upb dn dnb icp0 icp1 icp2 icp3 cal_en cal_level0 cal_level1 vpump charge_pump
Vsense vpump vtune 0
Xlf vtune 0 loop_filter

* VCO load on vtune: varactors behind their gate resistors, 2.4 pF at the low end of what the VCO measured
XRvco vtune vvar 0 sky130_fd_pr__res_high_po W=1.41 L=3.2
XCvco vvar 0 sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1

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

* vtune held by the bench for the current sweeps and the charge runs, released for the calibration run
* Rhold holds vtune in op, dc and ac, since ngspice leaves the switch open in ac. It is opened before the
* calibration transient, in which the switch holds vtune at 1.3 V until 50 ns.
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

* up and down currents at vtune 0.8 V, every code
set step_max = 0
set step_min = 100
set monotonic = 1
set iprev = 0
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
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
  op
  let iup = i(Vsense)*1e6
  set upplot = $curplot
  alter Vup dc = 0
  alter Vupb dc = $vh
  alter Vdn dc = $vh
  alter Vdnb dc = 0
  op
  let idn = -i(Vsense)*1e6
  let iup = {$upplot}.iup
  let imid = (iup + idn)/2
  echo "icp_up_c{$code}_v080_ua = $&iup"
  echo "icp_dn_c{$code}_v080_ua = $&idn"
  if $code = 0
    let first = imid
    set ifirst = "$&first"
  end
  if $code > 0
    let step = 100*(imid - $iprev)/$iprev
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if step <= 0
      set monotonic = 0
    end
  end
  set iprev = "$&imid"
end
let unit = ($iprev - $ifirst)/15
echo "icp_unit_ua = $&unit"
echo "icp_step_max_pct = $step_max"
echo "icp_step_min_pct = $step_min"
echo "icp_monotonic = $monotonic"

* up and down over vtune 0.26 to 1.34 V, 20 mV a point, at codes that turn every branch on and off
* Indices: 8 is 0.42 V, 27 is 0.80 V, 46 is 1.18 V. Every current is judged against the mean of up and down at
* 0.8 V, so the range figures hold both the drift with vtune and the mismatch.
set inner_max = 0
set outer_max = 0
set mismatch_inner_max = 0
set mismatch_outer_max = 0
set dump_max = 0
set replica_max = 0
foreach code 00 05 10 15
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
  dc Vvt 0.26 1.34 0.02
  if length(i(Vsense)) <> 55
    echo "error: the vtune sweep has the wrong number of points"
  end
  let iup = i(Vsense)*1e6
  let dump_up = abs(v(xcp.dump) - v(vtune))*1e3
  let replica_up = abs(v(xcp.vx) - v(vtune))*1e3
  set upplot = $curplot
  alter Vup dc = 0
  alter Vupb dc = $vh
  alter Vdn dc = $vh
  alter Vdnb dc = 0
  dc Vvt 0.26 1.34 0.02
  let idn = -i(Vsense)*1e6
  let dump_dn = abs(v(xcp.dump) - v(vtune))*1e3
  let replica_dn = abs(v(xcp.vx) - v(vtune))*1e3
  let iup = {$upplot}.iup
  let dump_up = {$upplot}.dump_up
  let replica_up = {$upplot}.replica_up
  let imid = (iup[27] + idn[27])/2
  let up_rel = 100*(iup/imid - 1)
  let dn_rel = 100*(idn/imid - 1)
  let mm = 200*(iup - idn)/(iup + idn)
  let inner = max(vecmax(abs(up_rel[8,46])), vecmax(abs(dn_rel[8,46])))
  let outer = max(vecmax(abs(up_rel)), vecmax(abs(dn_rel)))
  let mm_inner = vecmax(abs(mm[8,46]))
  let mm_outer = vecmax(abs(mm))
  let dump_err = max(vecmax(dump_up), vecmax(dump_dn))
  let replica_err = max(vecmax(replica_up), vecmax(replica_dn))
  let u1 = iup[0]
  let u2 = iup[8]
  let u4 = iup[46]
  let u5 = iup[54]
  let d1 = idn[0]
  let d2 = idn[8]
  let d4 = idn[46]
  let d5 = idn[54]
  echo "icp_up_c{$code}_v026_ua = $&u1"
  echo "icp_up_c{$code}_v042_ua = $&u2"
  echo "icp_up_c{$code}_v118_ua = $&u4"
  echo "icp_up_c{$code}_v134_ua = $&u5"
  echo "icp_dn_c{$code}_v026_ua = $&d1"
  echo "icp_dn_c{$code}_v042_ua = $&d2"
  echo "icp_dn_c{$code}_v118_ua = $&d4"
  echo "icp_dn_c{$code}_v134_ua = $&d5"
  echo "range_inner_c{$code}_pct = $&inner"
  echo "range_outer_c{$code}_pct = $&outer"
  if inner > $inner_max
    set inner_max = "$&inner"
  end
  if outer > $outer_max
    set outer_max = "$&outer"
  end
  if mm_inner > $mismatch_inner_max
    set mismatch_inner_max = "$&mm_inner"
  end
  if mm_outer > $mismatch_outer_max
    set mismatch_outer_max = "$&mm_outer"
  end
  if dump_err > $dump_max
    set dump_max = "$&dump_err"
  end
  if replica_err > $replica_max
    set replica_max = "$&replica_err"
  end
end
alter Vdn dc = 0
alter Vdnb dc = $vh
echo "range_inner_max_pct = $inner_max"
echo "range_outer_max_pct = $outer_max"
echo "mismatch_inner_max_pct = $mismatch_inner_max"
echo "mismatch_outer_max_pct = $mismatch_outer_max"
echo "dump_error_max_mv = $dump_max"
echo "replica_error_max_mv = $replica_max"

* where source and sink leave 10% of their own 0.8 V values, code 8, 0.1 to 1.7 V
alter Vicp0 dc = 0
alter Vicp1 dc = 0
alter Vicp2 dc = 0
alter Vicp3 dc = $vh
alter Vup dc = $vh
alter Vupb dc = 0
dc Vvt 0.1 1.7 0.02
let iup = i(Vsense)
set upplot = $curplot
alter Vup dc = 0
alter Vupb dc = $vh
alter Vdn dc = $vh
alter Vdnb dc = 0
dc Vvt 0.1 1.7 0.02
let idn = -i(Vsense)
let iup = {$upplot}.iup
let inside = (abs(iup/iup[35] - 1) lt 0.1) * (abs(idn/idn[35] - 1) lt 0.1)
let low = 35
while low > 0
  if inside[low - 1] = 0
    break
  end
  let low = low - 1
end
let high = 35
while high < 80
  if inside[high + 1] = 0
    break
  end
  let high = high + 1
end
let range_low = 0.1 + 0.02*low
let range_high = 0.1 + 0.02*high
echo "range10_low_v = $&range_low"
echo "range10_high_v = $&range_high"
alter Vdn dc = 0
alter Vdnb dc = $vh

* charge per pulse with vtune held, at codes 0, 7 and 15 and five points over the lock window
* In lock the detector turns up and down on together for its reset pulse (158 to 287 ps over the corners), and the
* loop settles where their net charge is cancelled by the phase offset, so the offset is about that charge over Icp.
* Slots 10 ns apart: both together for 150, 200, 250 and 300 ps, then up and down alone for 200 and 400 ps. The part
* of a lone pulse's charge that does not scale with its width is the switches' feedthrough and injection.
alter @Vup[pwl] = [ 0 0 5n 0 5.03n $vh 5.15n $vh 5.18n 0 15n 0 15.03n $vh 15.2n $vh 15.23n 0 25n 0 25.03n $vh 25.25n $vh 25.28n 0 35n 0 35.03n $vh 35.3n $vh 35.33n 0 45n 0 45.03n $vh 45.2n $vh 45.23n 0 55n 0 55.03n $vh 55.4n $vh 55.43n 0 ]
alter @Vupb[pwl] = [ 0 $vh 5n $vh 5.03n 0 5.15n 0 5.18n $vh 15n $vh 15.03n 0 15.2n 0 15.23n $vh 25n $vh 25.03n 0 25.25n 0 25.28n $vh 35n $vh 35.03n 0 35.3n 0 35.33n $vh 45n $vh 45.03n 0 45.2n 0 45.23n $vh 55n $vh 55.03n 0 55.4n 0 55.43n $vh ]
alter @Vdn[pwl] = [ 0 0 5n 0 5.03n $vh 5.15n $vh 5.18n 0 15n 0 15.03n $vh 15.2n $vh 15.23n 0 25n 0 25.03n $vh 25.25n $vh 25.28n 0 35n 0 35.03n $vh 35.3n $vh 35.33n 0 65n 0 65.03n $vh 65.2n $vh 65.23n 0 75n 0 75.03n $vh 75.4n $vh 75.43n 0 ]
alter @Vdnb[pwl] = [ 0 $vh 5n $vh 5.03n 0 5.15n 0 5.18n $vh 15n $vh 15.03n 0 15.2n 0 15.23n $vh 25n $vh 25.03n 0 25.25n 0 25.28n $vh 35n $vh 35.03n 0 35.3n 0 35.33n $vh 65n $vh 65.03n 0 65.2n 0 65.23n $vh 75n $vh 75.03n 0 75.4n 0 75.43n $vh ]
set charge_match_max = 0
set charge_match_case = none
set charge_diff_max = 0
set offset_diff_max = 0
set charge_runs = 0
set skew_max = 0
set cross_up_max = 0
set cross_dn_min = 2
set dump_coincident_max = 0
set dump_lone_max = 0
foreach code 00 07 15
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
  foreach level 042 061 080 099 118
    let vlevel = $level/100
    alter Vvt dc = $&vlevel
    tran 5p 84n 0 5p
    let ipump = i(Vsense)
    let base = -1
    meas tran base avg ipump from=3n to=4.5n
    if base = -1
      echo "error: no baseline current at code $code, vtune 0.$level V"
    end
    let inet = ipump - base
    meas tran q150 integ inet from=4.5n to=14.5n
    meas tran q200 integ inet from=14.5n to=24.5n
    meas tran q250 integ inet from=24.5n to=34.5n
    meas tran q300 integ inet from=34.5n to=44.5n
    meas tran qup2 integ inet from=44.5n to=54.5n
    meas tran qup4 integ inet from=54.5n to=64.5n
    meas tran qdn2 integ inet from=64.5n to=74.5n
    meas tran qdn4 integ inet from=74.5n to=83.9n
    foreach width 150 200 250 300
      let net = q{$width}*1e15
      echo "charge_net_c{$code}_v{$level}_w{$width}_fc = $&net"
      let net_abs = abs(net)
      if net_abs > $charge_match_max
        set charge_match_max = "$&net_abs"
        set charge_match_case = c{$code}_v{$level}_w{$width}
      end
    end
    let up200 = qup2*1e15
    let dn200 = -qdn2*1e15
    let offset_up = (2*qup2 - qup4)*1e15
    let offset_dn = -(2*qdn2 - qdn4)*1e15
    let diff = abs(up200 - dn200)
    let offset_diff = abs(offset_up - offset_dn)
    echo "charge_up_c{$code}_v{$level}_fc = $&up200"
    echo "charge_dn_c{$code}_v{$level}_fc = $&dn200"
    echo "offset_up_c{$code}_v{$level}_fc = $&offset_up"
    echo "offset_dn_c{$code}_v{$level}_fc = $&offset_dn"
    if diff > $charge_diff_max
      set charge_diff_max = "$&diff"
    end
    if offset_diff > $offset_diff_max
      set offset_diff_max = "$&offset_diff"
    end
    let runs = $charge_runs + 1
    set charge_runs = "$&runs"

    * steering instants, 200 ps pair: where the two gates of a pair cross, each switch carries half the current
    let gate_up = v(xcp.g_uv) - v(xcp.g_ud)
    let gate_dn = v(xcp.g_dv) - v(xcp.g_dd)
    let up_on = -1
    let up_off = -1
    let dn_on = -1
    let dn_off = -1
    meas tran up_on when gate_up=0 fall=1 from=14.9n to=16n
    meas tran up_off when gate_up=0 rise=1 from=14.9n to=16n
    meas tran dn_on when gate_dn=0 rise=1 from=14.9n to=16n
    meas tran dn_off when gate_dn=0 fall=1 from=14.9n to=16n
    if up_on < 0 | up_off < 0 | dn_on < 0 | dn_off < 0
      echo "error: no steering instant at code $code, vtune 0.$level V"
    end
    let cross_up_on = -1
    let cross_up_off = -1
    let cross_dn_on = -1
    let cross_dn_off = -1
    meas tran cross_up_on find v(xcp.g_uv) at=up_on
    meas tran cross_up_off find v(xcp.g_uv) at=up_off
    meas tran cross_dn_on find v(xcp.g_dv) at=dn_on
    meas tran cross_dn_off find v(xcp.g_dv) at=dn_off
    let skew = max(abs(up_on - dn_on), abs(up_off - dn_off))*1e12
    let cross_up = max(cross_up_on, cross_up_off)
    let cross_dn = min(cross_dn_on, cross_dn_off)
    if skew > $skew_max
      set skew_max = "$&skew"
    end
    if cross_up > $cross_up_max
      set cross_up_max = "$&cross_up"
    end
    if cross_dn < $cross_dn_min
      set cross_dn_min = "$&cross_dn"
    end

    * dump against vtune through the pulses, from its value at rest
    let rest = -1
    meas tran rest find v(xcp.dump) at=4.5n
    let dump_move = abs(v(xcp.dump) - v(vtune) - (rest - v(vtune)[0]))*1e3
    meas tran move_coincident max dump_move from=4.5n to=44.5n
    meas tran move_lone max dump_move from=44.5n to=83.9n
    if move_coincident > $dump_coincident_max
      set dump_coincident_max = "$&move_coincident"
    end
    if move_lone > $dump_lone_max
      set dump_lone_max = "$&move_lone"
    end
    destroy $curplot
  end
end
echo "charge_runs = $charge_runs"
echo "charge_match_max_fc = $charge_match_max"
echo "charge_match_worst = $charge_match_case"
echo "charge_difference_max_fc = $charge_diff_max"
echo "feedthrough_imbalance_max_fc = $offset_diff_max"
echo "steering_skew_max_ps = $skew_max"
echo "steering_cross_up_max_v = $cross_up_max"
echo "steering_cross_dn_min_v = $cross_dn_min"
echo "dump_move_coincident_max_mv = $dump_coincident_max"
echo "dump_move_lone_max_mv = $dump_lone_max"

* calibration levels forced onto the filter, vtune released by the bench from 1.3 V at 50 ns
alter Vicp0 dc = 0
alter Vicp1 dc = 0
alter Vicp2 dc = 0
alter Vicp3 dc = $vh
alter @Vup[pwl] = [ 0 0 1 0 ]
alter @Vupb[pwl] = [ 0 $vh 1 $vh ]
alter @Vdn[pwl] = [ 0 0 1 0 ]
alter @Vdnb[pwl] = [ 0 $vh 1 $vh ]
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
