Gaurel divider chain, tank to fdiv and fcnt, from the bias cell

.param fin=2.4e9 vdiff=0.3

* The tank as a source: 300 mVpp differential, the smallest swing the VCO gives over its bands, behind 150 Ohm a
* side, which is half the parallel resistance of the 2 nH, Q 10 coil at 2.4 GHz.
VTP tank_p_src VSS sin(0 {vdiff/4} {fin})
VTN tank_n_src VSS sin(0 {-vdiff/4} {fin})
RTP tank_p_src tank_p 150
RTN tank_n_src tank_n 150

* supplies, one a cell
VSS VSS 0 0
VDD_BIAS vdd_bias VSS {vdd}
VDD_CML vdd_cml VSS {vdd}
VDD_T2 vdd_t2 VSS {vdd}
VDD_T6 vdd_t6 VSS {vdd}
VDD_LOAD vdd_load VSS {vdd}
VBG vbg_src VSS {vbg}
RBG vbg_src VBG 100

* bias cell, enabled from the logic; outputs other than ib_cml into their receivers' diodes
VBEN bias_en_src VSS {vdd}
RBEN bias_en_src bias_en 1k
XBIAS vdd_bias VSS VBG bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
XDLDO ib_ldo ib_ldo vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XDCP ib_cp ib_cp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XDREP ib_rep ib_rep vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XDBUF ib_buf ib_buf vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
CLAD1 v035 VSS 100f
CLAD2 v04 VSS 100f
CLAD3 v08 VSS 100f

* reset from the logic, released at 3 ns
VRST rst_src VSS pwl(0 {vdd} 3n {vdd} 3.1n 0)
RRST rst_src rst 500

XCML vdd_cml VSS VBG ib_cml tank_p tank_n clk_half div2_cml
XT2 vdd_t2 VSS clk_half rst clk_quarter div2_tspc
XT6 vdd_t6 VSS clk_quarter rst fcnt fdiv div6_tspc

* fdiv into the PFD cell, with the reference held low; fcnt into a counter flip-flop's clock pin
VREF ref_src VSS 0
RREF ref_src ref 50
VPFDEN pfd_en VSS 0
XPFD vdd_load VSS ref fdiv pfd_en up upb dn dnb pfd
XCNTP cnt_in fcnt vdd_load vdd_load sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNTN cnt_in fcnt VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CFDIV fdiv VSS 10f
CFCNT fcnt VSS 10f

.csparam half = {vdd/2}
.csparam rail = {vdd}

.control
set num_threads=1
set half_text = "$&half"

* division over the band search's range, ending at 2.4 GHz; fcnt and fdiv periods from 15 ns on
foreach fin_hz 1.9e9 3.0e9 2.4e9
  alterparam fin = $fin_hz
  reset
  tran 1p 45n 0 4p
  * a failed meas keeps its old value, so each one starts from zero
  let fdiv_t0 = 0
  let fdiv_t1 = 0
  let fcnt_t0 = 0
  let fcnt_t6 = 0
  meas tran fdiv_t0 when v(fdiv)=$half_text rise=1 from=15n
  meas tran fdiv_t1 when v(fdiv)=$half_text rise=2 from=15n
  meas tran fcnt_t0 when v(fcnt)=$half_text rise=1 from=15n
  meas tran fcnt_t6 when v(fcnt)=$half_text rise=7 from=15n
  let tank_diff = v(tank_p) - v(tank_n)
  meas tran tank_t0 when tank_diff=0 rise=1 from=15n
  meas tran tank_t48 when tank_diff=0 rise=49 from=15n
  meas tran tank_max max tank_diff from=15n
  meas tran tank_min min tank_diff from=15n
  let tank_period = (tank_t48 - tank_t0) / 48
  let ratio_fdiv = (fdiv_t1 - fdiv_t0) / tank_period
  let ratio_fcnt = (fcnt_t6 - fcnt_t0) / 6 / tank_period
  let fin_mhz = 1e-6 / tank_period
  let tank_mvpp = (tank_max - tank_min) * 1e3
  let tag = $fin_hz / 1e6
  echo "fin_$&tag = $&fin_mhz"
  echo "ratio_fdiv_$&tag = $&ratio_fdiv"
  echo "ratio_fcnt_$&tag = $&ratio_fcnt"
  echo "tank_mvpp_$&tag = $&tank_mvpp"
end

* chain delay at 2.4 GHz, traced back through the chain, each step to the edge of the polarity that causes it
meas tran quarter_t when v(clk_quarter)=$half_text rise=LAST to=$&fdiv_t0
meas tran half_t when v(clk_half)=$half_text rise=LAST to=$&quarter_t
let latch_diff = v(xcml.slave_p) - v(xcml.slave_n)
meas tran latch_t when latch_diff=0 fall=LAST to=$&half_t
let clock_diff = v(xcml.ck_p) - v(xcml.ck_n)
meas tran clock_t when clock_diff=0 fall=LAST to=$&latch_t
let tank_diff = v(tank_p) - v(tank_n)
meas tran input_t when tank_diff=0 fall=LAST to=$&clock_t
let delay_ps = (fdiv_t0 - input_t) * 1e12
echo "delay_ps = $&delay_ps"

* supply currents over one fdiv period
meas tran i_cml avg i(VDD_CML) from=$&fdiv_t0 to=$&fdiv_t1
meas tran i_t2 avg i(VDD_T2) from=$&fdiv_t0 to=$&fdiv_t1
meas tran i_t6 avg i(VDD_T6) from=$&fdiv_t0 to=$&fdiv_t1
let i_div2_cml_ma = -i_cml * 1e3
let i_div2_tspc_ua = -i_t2 * 1e6
let i_div6_tspc_ua = -i_t6 * 1e6
echo "i_div2_cml_ma = $&i_div2_cml_ma"
echo "i_div2_tspc_ua = $&i_div2_tspc_ua"
echo "i_div6_tspc_ua = $&i_div6_tspc_ua"

* outputs held low in reset
meas tran reset_quarter_v max v(clk_quarter) from=1n to=3n
meas tran reset_fcnt_v max v(fcnt) from=1n to=3n
meas tran reset_fdiv_v max v(fdiv) from=1n to=3n
echo "reset_quarter_v = $&reset_quarter_v"
echo "reset_fcnt_v = $&reset_fcnt_v"
echo "reset_fdiv_v = $&reset_fdiv_v"

* input capacitance a side at the tank, from the fundamental of the tank current,
* in three short runs at the rail's low, nominal and high values
set rail_nom = "$&rail"
set fin_hz = "2.4e9"
foreach step -1 0 1
  let rail_v = $rail_nom + 0.09 * $step
  alter VDD_CML dc = $&rail_v
  tran 1p 16n 0 2p
  let w = 2 * 3.14159265358979 * $fin_hz
  let t_end = 6e-9 + floor(10e-9 * $fin_hz) / $fin_hz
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
