* bias bench: currents into receiver diodes, ladder taps, enable and settling

Vdd VDD 0 {vdd}
Vbg VBG 0 {vbg}
Vben ben_drive 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
Rben ben_drive bias_en 1k

XB VDD 0 VBG bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias

* each output sinks from the receiving block's diode-connected PMOS, which a copy
* device mirrors into 0.9 V. Settling is read on the copies' channel current, because
* a drain that swings at enable leaves a slow spurious current (about 2 pC over
* several us) in the model's terminal currents while the channel current has settled.
XD1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XC1 c1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
Vc1 c1 0 0.9
Vm1 d1 ib_ldo 0
XD2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XC2 c2 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
Vc2 c2 0 0.9
Vm2 d2 ib_cp 0
XD3 d3 d3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XC3 c3 d3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
Vc3 c3 0 0.9
Vm3 d3 ib_rep 0
XD4 d4 d4 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XC4 c4 d4 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
Vc4 c4 0 0.9
Vm4 d4 ib_cml 0
XD5 d5 d5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XC5 c5 d5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
Vc5 c5 0 0.9
Vm5 d5 ib_buf 0

* a res_high_po like the loop filter's 8 kOhm, to show ib_cp x R over the corner
Itest 0 rtest 100u
XRtest rtest 0 0 sky130_fd_pr__res_high_po W=1 L=23.4

* ladder taps see gate loads only
Cl1 v035 0 100f
Cl2 v04 0 100f
Cl3 v08 0 100f

.control
set num_threads=1
* settling after bias_en: last time each output is outside 2% of its final value
save all @m.xc1.msky130_fd_pr__pfet_01v8[id] @m.xc2.msky130_fd_pr__pfet_01v8[id] @m.xc3.msky130_fd_pr__pfet_01v8[id] @m.xc4.msky130_fd_pr__pfet_01v8[id] @m.xc5.msky130_fd_pr__pfet_01v8[id]
tran 2n 4u
meas tran t_en when v(bias_en)=0.9 rise=1
let ic1 = @m.xc1.msky130_fd_pr__pfet_01v8[id]
let ic2 = @m.xc2.msky130_fd_pr__pfet_01v8[id]
let ic3 = @m.xc3.msky130_fd_pr__pfet_01v8[id]
let ic4 = @m.xc4.msky130_fd_pr__pfet_01v8[id]
let ic5 = @m.xc5.msky130_fd_pr__pfet_01v8[id]
let t_settle = 0
foreach src ic1 ic2 ic3 ic4 ic5
  meas tran i_end find $src at=4u
  let outside = abs($src - i_end) gt 0.02*abs(i_end)
  let t_last = vecmax(time*outside)
  if t_last > t_settle
    let t_settle = t_last
  end
end
let t_settle_us = (t_settle - t_en)*1e6
echo "t_settle_us = $&t_settle_us"

op
let ib_ldo_ua = i(vm1)*1e6
let ib_cp_ua = i(vm2)*1e6
let ib_rep_ua = i(vm3)*1e6
let ib_cml_ua = i(vm4)*1e6
let ib_buf_ua = i(vm5)*1e6
let v035_v = v(v035)
let v04_v = v(v04)
let v08_v = v(v08)
let ratio_v08 = v(v08)/v(vbg)
let idd_ua = -i(vdd)*1e6 - 1e6*(i(vc1) + i(vc2) + i(vc3) + i(vc4) + i(vc5)) - ib_ldo_ua - ib_cp_ua - ib_rep_ua - ib_cml_ua - ib_buf_ua
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_rep_ua = $&ib_rep_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "v035_v = $&v035_v"
echo "v04_v = $&v04_v"
echo "v08_v = $&v08_v"
echo "ratio_v08 = $&ratio_v08"
echo "idd_own_ua = $&idd_ua"
let icp_r_v = i(vm2)*v(rtest)/100e-6
echo "icp_r_v = $&icp_r_v"

* every current off with bias_en low
alter @vben[dc]=0
op
let off_max_ua = 1e6*max(max(max(abs(i(vm1)), abs(i(vm2))), max(abs(i(vm3)), abs(i(vm4)))), abs(i(vm5)))
let off_idd_ua = -i(vdd)*1e6
echo "off_max_ua = $&off_max_ua"
echo "off_idd_ua = $&off_idd_ua"
.endc
.end
