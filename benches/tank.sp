* Gaurel tank bench: highest band at vtune 0.4 V, vco cell alone with its coil, vreg held at 1.35 V

.param vladder_level = {2 * vbg / 3}

* held supply, bias and tuning
vvreg vreg_source 0 1.35
rvreg vreg_source vreg 0.1
vladder vladder_source 0 {vladder_level}
rladder vladder_source vladder 200k
vtune vtune_source 0 0.4
rtune vtune_source vtune 8k

* highest band: every bank bit low, each from a logic output stage on the rail
vdd vdd 0 {vdd}
xbit0 vdd 0 vdd band0 logic_output
xbit1 vdd 0 vdd band1 logic_output
xbit2 vdd 0 vdd band2 logic_output
xbit3 vdd 0 vdd band3 logic_output

.subckt logic_output vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends logic_output

xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil

.ic v(tank_p)=0.05 v(tank_n)=-0.05
.options method=trap
.tran 1p 16n 0 1p

* twelve cycles once the swing has settled
.meas tran t_first when v(tank_p)=v(tank_n) rise=20
.meas tran t_last when v(tank_p)=v(tank_n) rise=32
.meas tran fmax_ghz param='12 / (t_last - t_first) / 1e9'
.meas tran swing_v pp v(tank_p) from=10n to=16n

.end
