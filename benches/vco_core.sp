VCO core with coil, every band over the tuning range
.param vreg_nominal={vbg*1.125}

* logic rail
Vdd vdd 0 {vdd}

* regulator output, follows VBG as the LDO does
Vreg vreg 0 {vreg_nominal}

* upper part of the varactor string, which sits in the bias cell: eight 25k units from VBG
Vladder ladder_source 0 {vbg}
Rladder ladder_source vladder 200k

* tuning voltage from the pump output
Vtune vtune_source 0 dc 0.8 ac 1
Rtune vtune_source vtune 100

* band code from 1.8 V logic
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k

Xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
Xcoil tank_p tank_n 0 coil

* stand-in for the divider and buffer inputs, 100 fF a side
Cinput_p tank_p 0 100f
Cinput_n tank_n 0 100f

.ic v(tank_p)=0.05 v(tank_n)=-0.05
.save v(tank_p) v(tank_n) i(Vreg) i(Vtune)

.control
setplot new
set results = $curplot
let vreg_nominal = @vreg[dc]
let vdd = @vdd[dc]
let frequency = vector(176)*0
let supply_current = vector(16)*0
let tank_low = vector(16)*0
let failed = 0

* band and tuning sweep
let band = 0
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  let level0 = bit0*vdd
  let level1 = bit1*vdd
  let level2 = bit2*vdd
  let level3 = bit3*vdd
  alter Vband0 dc = $&level0
  alter Vband1 dc = $&level1
  alter Vband2 dc = $&level2
  alter Vband3 dc = $&level3
  if band < 10
    set band_name = "0$&band"
  else
    set band_name = "$&band"
  end
  let point = 0
  foreach tune 035 04 05 06 07 08 09 10 11 12 13
    let vt = $tune/10
    if $tune = 035
      let vt = 0.35
    end
    alter Vtune dc = $&vt
    * eight periods after 4 ns fit in 9 ns down to 1.9 GHz
    tran 1p 9n 0 1p
    set run = $curplot
    let difference = v(tank_p) - v(tank_n)
    let t_first = 0
    let t_last = 0
    meas tran t_first when difference=0 rise=1 td=4n
    meas tran t_last when difference=0 rise=9 td=4n
    meas tran current avg i(Vreg) from=4n to=9n
    meas tran low min v(tank_p) from=4n to=9n
    let f = 0
    if t_last > t_first
      let f = 8/(t_last - t_first)
    end
    set f_value = $&f
    let current = -current
    set i_value = $&current
    set low_value = $&low
    echo "f_b{$band_name}_v$tune = $&f"
    setplot $results
    if $f_value = 0
      let failed = failed + 1
    end
    let index = 11*band + point
    let frequency[index] = $f_value
    if point = 5
      let supply_current[band] = $i_value
      let tank_low[band] = $low_value
    end
    destroy $run
    let point = point + 1
  end
  let band = band + 1
end

* figures over bands
let fmax = vecmax(frequency)
let fmin = vecmin(frequency)
let gain_min = 1e12
let gain_max = 0
let local_worst = 0
let overlap_min = 1e12
let overlap_calibration_min = 1e12
let step_max = 0
let band = 0
while band < 16
  let f04 = frequency[11*band + 1]
  let f08 = frequency[11*band + 5]
  let f12 = frequency[11*band + 9]
  let f13 = frequency[11*band + 10]
  let chord = (f04 - f12)/0.8
  if chord < gain_min
    let gain_min = chord
  end
  if chord > gain_max
    let gain_max = chord
  end
  let point = 1
  while point < 9
    let local = (frequency[11*band + point] - frequency[11*band + point + 1])/0.1
    let departure = abs(local/chord - 1)
    if departure > local_worst
      let local_worst = departure
    end
    let point = point + 1
  end
  if band < 15
    let overlap = frequency[11*(band + 1)] - f13
    let overlap_calibration = frequency[11*(band + 1) + 1] - f12
    let step = f08 - frequency[11*(band + 1) + 5]
    if overlap < overlap_min
      let overlap_min = overlap
    end
    if overlap_calibration < overlap_calibration_min
      let overlap_calibration_min = overlap_calibration
    end
    if step > step_max
      let step_max = step
    end
  end
  let chord_mhz = chord/1e6
  if band < 10
    echo "gain_b0{$&band}_mhz_per_v = $&chord_mhz"
  else
    echo "gain_b{$&band}_mhz_per_v = $&chord_mhz"
  end
  let band = band + 1
end

* pushing from vreg at vtune 0.8 V, bands 0, 7 and 15
alter Vtune dc = 0.8
let push_worst = 0
foreach band_push 0 7 15
  let level0 = vdd*($band_push % 2)
  let level1 = vdd*(floor($band_push/2) % 2)
  let level2 = vdd*(floor($band_push/4) % 2)
  let level3 = vdd*floor($band_push/8)
  alter Vband0 dc = $&level0
  alter Vband1 dc = $&level1
  alter Vband2 dc = $&level2
  alter Vband3 dc = $&level3
  let f_step = vector(2)*0
  let k = 0
  foreach vreg_step -0.05 0.05
    let vreg_value = vreg_nominal + $vreg_step
    alter Vreg dc = $&vreg_value
    tran 1p 9n 0 1p
    set run = $curplot
    let difference = v(tank_p) - v(tank_n)
    let t_first = 0
    let t_last = 0
    meas tran t_first when difference=0 rise=1 td=4n
    meas tran t_last when difference=0 rise=9 td=4n
    let f = 0
    if t_last > t_first
      let f = 8/(t_last - t_first)
    end
    set f_value = $&f
    setplot $results
    if $f_value = 0
      let failed = failed + 1
    end
    let f_step[k] = $f_value
    destroy $run
    let k = k + 1
  end
  let push = abs(f_step[1] - f_step[0])/0.1
  let push_mhz = push/1e6
  echo "push_b{$band_push}_mhz_per_v = $&push_mhz"
  if push > push_worst
    let push_worst = push
  end
end
alter Vreg dc = $&vreg_nominal

* small-signal capacitance on vtune at 2 MHz
foreach tune 04 08 12
  let vt = $tune/10
  alter Vtune dc = $&vt
  ac lin 1 2e6 2e6
  let c_tune = -imag(i(Vtune))/(2*pi*2e6)*1e12
  echo "cvtune_pf_v$tune = $&c_tune"
  setplot $results
end

let fmin_ghz = fmin/1e9
let fmax_ghz = fmax/1e9
let overlap_min_mhz = overlap_min/1e6
let overlap_calibration_min_mhz = overlap_calibration_min/1e6
let step_max_mhz = step_max/1e6
let gain_min_mhz = gain_min/1e6
let gain_max_mhz = gain_max/1e6
let local_gain_departure_pct = 100*local_worst
let push_mhz = push_worst/1e6
let ireg_ma = 1e3*vecmax(supply_current)
let tank_low_v = vecmin(tank_low)
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_min_mhz = $&overlap_min_mhz"
echo "overlap_calibration_min_mhz = $&overlap_calibration_min_mhz"
echo "step_max_mhz = $&step_max_mhz"
echo "gain_min_mhz_per_v = $&gain_min_mhz"
echo "gain_max_mhz_per_v = $&gain_max_mhz"
echo "local_gain_departure_pct = $&local_gain_departure_pct"
echo "pushing_vreg_mhz_per_v = $&push_mhz"
echo "ireg_ma = $&ireg_ma"
echo "tank_low_v = $&tank_low_v"
echo "failed_runs = $&failed"
.endc
.end
