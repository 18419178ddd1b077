Gaurel divider chain, tank to fdiv and fcnt

.param fin=2.4e9 vdiff=0.3

* tank stand-in, swinging around ground
VTP tank_p_src VSS sin(0 {vdiff/4} {fin})
VTN tank_n_src VSS sin(0 {-vdiff/4} {fin})
RTP tank_p_src tank_p 50
RTN tank_n_src tank_n 50

* supplies, one a cell
VSS VSS 0 0
VDD_CML vdd_cml VSS {vdd}
VDD_T2 vdd_t2 VSS {vdd}
VDD_T6 vdd_t6 VSS {vdd}
VBG VBG VSS {vbg}
IB_CML ib_cml VSS 20u

* reset from the logic, released at 3 ns
VRST rst_src VSS pwl(0 {vdd} 3n {vdd} 3.1n 0)
RRST rst_src rst 500

XCML vdd_cml VSS VBG ib_cml tank_p tank_n clk_half div2_cml
XT2 vdd_t2 VSS clk_half rst clk_quarter div2_tspc
XT6 vdd_t6 VSS clk_quarter rst fcnt fdiv div6_tspc

* PFD and counter inputs
XPFDP pfd_in fdiv vdd_t6 vdd_t6 sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPFDN pfd_in fdiv VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNTP cnt_in fcnt vdd_t6 vdd_t6 sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNTN cnt_in fcnt VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1p 75n 0 4p

.control
run
let half = vdd_cml[0] / 2
* frequencies over whole periods, from 20 ns on
meas tran fdiv_t0 when v(fdiv)=$&half rise=1 from=20n
meas tran fdiv_t3 when v(fdiv)=$&half rise=4 from=20n
meas tran fcnt_t0 when v(fcnt)=$&half rise=1 from=20n
meas tran fcnt_t9 when v(fcnt)=$&half rise=10 from=20n
meas tran half_t0 when v(clk_half)=$&half rise=1 from=20n
meas tran half_t9 when v(clk_half)=$&half rise=37 from=20n
let fout_mhz = 3e-6 / (fdiv_t3 - fdiv_t0)
let fcnt_mhz = 9e-6 / (fcnt_t9 - fcnt_t0)
let fhalf_mhz = 36e-6 / (half_t9 - half_t0)
let tank_diff = v(tank_p) - v(tank_n)
meas tran tank_t0 when tank_diff=0 rise=1 from=20n
meas tran tank_t72 when tank_diff=0 rise=73 from=20n
let fin_mhz = 72e-6 / (tank_t72 - tank_t0)
let ratio_fdiv = fin_mhz / fout_mhz
let ratio_fcnt = fin_mhz / fcnt_mhz

* delay: traced back through the chain, each step to the edge of the polarity that causes it
meas tran quarter_t when v(clk_quarter)=$&half rise=LAST to=$&fdiv_t0
meas tran half_t when v(clk_half)=$&half rise=LAST to=$&quarter_t
let latch_diff = v(xcml.slave_p) - v(xcml.slave_n)
meas tran latch_t when latch_diff=0 fall=LAST to=$&half_t
let clock_diff = v(xcml.ck_p) - v(xcml.ck_n)
meas tran clock_t when clock_diff=0 fall=LAST to=$&latch_t
meas tran input_t when tank_diff=0 fall=LAST to=$&clock_t
let delay_ps = (fdiv_t0 - input_t) * 1e12

* VDD current over whole fdiv periods
meas tran i_cml avg i(VDD_CML) from=$&fdiv_t0 to=$&fdiv_t3
meas tran i_t2 avg i(VDD_T2) from=$&fdiv_t0 to=$&fdiv_t3
meas tran i_t6 avg i(VDD_T6) from=$&fdiv_t0 to=$&fdiv_t3
let i_div2_cml_ma = -i_cml * 1e3
let i_div2_tspc_ua = -i_t2 * 1e6
let i_div6_tspc_ua = -i_t6 * 1e6

* outputs held low in reset
meas tran reset_quarter_v max v(clk_quarter) from=1n to=3n
meas tran reset_fcnt_v max v(fcnt) from=1n to=3n
meas tran reset_fdiv_v max v(fdiv) from=1n to=3n

echo "fin_mhz = $&fin_mhz"
echo "fout_mhz = $&fout_mhz"
echo "fcnt_mhz = $&fcnt_mhz"
echo "fhalf_mhz = $&fhalf_mhz"
echo "ratio_fdiv = $&ratio_fdiv"
echo "ratio_fcnt = $&ratio_fcnt"
echo "delay_ps = $&delay_ps"
echo "i_div2_cml_ma = $&i_div2_cml_ma"
echo "i_div2_tspc_ua = $&i_div2_tspc_ua"
echo "i_div6_tspc_ua = $&i_div6_tspc_ua"
echo "reset_quarter_v = $&reset_quarter_v"
echo "reset_fcnt_v = $&reset_fcnt_v"
echo "reset_fdiv_v = $&reset_fdiv_v"

* input capacitance a side at the tank, from the fundamental of the tank current,
* in three short runs at the rail's low, nominal and high values
let rail_now = vdd_cml[0]
set rail_nom = "$&rail_now"
set fin_hz = "$&fin_mhz"
foreach step -1 0 1
  let rail_v = $rail_nom + 0.09 * $step
  alter VDD_CML dc = $&rail_v
  tran 1p 16n 0 2p
  let w = 2 * 3.14159265358979 * $fin_hz * 1e6
  let t_end = 6e-9 + floor(10e-9 * $fin_hz * 1e6) / ($fin_hz * 1e6)
  let vc = v(tank_p) * cos(w * time)
  let vs = v(tank_p) * sin(w * time)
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
