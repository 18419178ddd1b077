* ldo bench: rejection, loop, noise, start-up with the bias cell

* supplies and enables
Vdd VDD 0 {vdd}
Vdl VDD VDDL 0
Vbg vbg_src 0 {vbg}
Rbg vbg_src VBG 100
Vben ben_drive 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
Rben ben_drive bias_en 1k
Vlen len_drive 0 dc {vdd} pulse(0 {vdd} 2.5u 1n 1n 1 2)
Rlen len_drive ldo_en 1k

* bias cell, its other outputs into the receivers' diodes
xbias VDD 0 VBG bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
XD1 ib_cp ib_cp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XD2 ib_rep ib_rep VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XD3 ib_cml ib_cml VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XD4 ib_buf ib_buf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1

XLDO VDDL 0 VBG ib_ldo ldo_en vpin ldo

* series injection between the cell and its load for the loop gain; the cell's own
* output impedance (about 1 kOhm) is far above the bypass network's 10 Ohm near
* crossover, so T = -v(vreg)/v(vpin) holds there within about 1%
Vinj vpin vreg 0 ac 0

* the vco cell's bypass network as drawn there: 13 MOS capacitors of 78 pF and 12 resistors of 121 Ohm
XCbyp0 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp1 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp2 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp3 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp4 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp5 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp6 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp7 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp8 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp9 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp10 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp11 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XCbyp12 0 byp 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=10 nf=100
XRbyp0 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp1 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp2 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp3 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp4 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp5 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp6 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp7 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp8 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp9 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp10 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85
XRbyp11 vreg byp 0 sky130_fd_pr__res_high_po W=5.73 L=0.85

* load: NMOS mirror of 20 from a bench reference
Iref VDD nref 150u
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
Rfl nref nrefl 1meg
Cfl nrefl 0 1n
Vmld vreg vld 0
XMld vld nrefl 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20

.control
set num_threads=1

* start-up after ldo_en
tran 5n 6u
meas tran vreg_end find v(vreg) at=6u
let vlim = 0.99*vreg_end
meas tran t_en when v(ldo_en)=0.9 rise=1
meas tran t_up when v(vreg)=vlim rise=1
let t_start_us = (t_up - t_en)*1e6
meas tran vreg_peak max v(vreg) from=2.5u to=6u
let overshoot_mv = (vreg_peak - vreg_end)*1e3
echo "t_start_us = $&t_start_us"
echo "overshoot_mv = $&overshoot_mv"

* operating point at 3 mA
op
let vdd_corner = v(vdd)
set vdd_text = "$&vdd_corner"
let vreg_v = v(vreg)
let iq_ma = (i(vdl) - i(vmld))*1e3
let iload_ma = i(vmld)*1e3
echo "vreg_v = $&vreg_v"
echo "iq_ma = $&iq_ma"
echo "iload_ma = $&iload_ma"

* rejection from VDD at 3 mA
alter @vdd[acmag]=1
ac dec 20 10 100meg
let psrr = db(v(vreg))
meas ac psrr_dc_db find psrr at=10
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1m_db find psrr at=1meg
meas ac psrr_10m_db find psrr at=10meg
meas ac psrr_max_db max psrr from=100k to=10meg
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "psrr_10m_db = $&psrr_10m_db"
echo "psrr_max_db = $&psrr_max_db"

* output noise at 1 MHz
alter @vdd[acmag]=0
alter @vbg[acmag]=1
noise v(vreg) vbg lin 1 1meg 1meg
let noise_1m_nv = onoise_spectrum*1e9
echo "noise_1m_nv = $&noise_1m_nv"

* loop gain at 0.5 and 6 mA
alter @vbg[acmag]=0
alter @vinj[acmag]=1
alter @iref[dc]=25u
ac dec 40 1k 1g
let tdb = db(-v(vreg)/v(vpin))
let tph = 180/pi*cph(-v(vreg)/v(vpin))
meas ac ugf_0m5 when tdb=0
meas ac ph_0m5 find tph at=ugf_0m5
let t180_0m5 = -99
meas ac f180_0m5 when tph=-180
meas ac t180_0m5 find tdb at=f180_0m5
let pm_0m5_deg = 180 + ph_0m5
let ugf_0m5_mhz = ugf_0m5/1e6
let gm_0m5_db = -t180_0m5
echo "pm_0m5_deg = $&pm_0m5_deg"
echo "ugf_0m5_mhz = $&ugf_0m5_mhz"
echo "gm_0m5_db = $&gm_0m5_db"

alter @iref[dc]=300u
ac dec 40 1k 1g
let tdb = db(-v(vreg)/v(vpin))
let tph = 180/pi*cph(-v(vreg)/v(vpin))
meas ac ugf_6m when tdb=0
meas ac ph_6m find tph at=ugf_6m
let t180_6m = -99
meas ac f180_6m when tph=-180
meas ac t180_6m find tdb at=f180_6m
let pm_6m_deg = 180 + ph_6m
let ugf_6m_mhz = ugf_6m/1e6
let gm_6m_db = -t180_6m
echo "pm_6m_deg = $&pm_6m_deg"
echo "ugf_6m_mhz = $&ugf_6m_mhz"
echo "gm_6m_db = $&gm_6m_db"

* pass-gate pole at 3 mA: 45 degrees of lag from amplifier output to pass gate
alter @iref[dc]=150u
ac dec 40 1meg 1g
let gate_ph = 180/pi*cph(v(xldo.pgate)/v(xldo.amp_out))
meas ac gate_pole when gate_ph=-45
let gate_pole_mhz = gate_pole/1e6
echo "gate_pole_mhz = $&gate_pole_mhz"
alter @vinj[acmag]=0

* headroom: 4 mA from VDD = 1.71 V
alter @iref[dc]=150u
op
let vreg_3m = v(vreg)
set vreg_3m_text = "$&vreg_3m"
alter @iref[dc]=200u
alter @vdd[dc]=1.71
op
let vreg_1v71_v = v(vreg)
let drop_1v71_mv = ($vreg_3m_text - v(vreg))*1e3
let iload_4m_ma = i(vmld)*1e3
echo "vreg_1v71_v = $&vreg_1v71_v"
echo "drop_1v71_mv = $&drop_1v71_mv"
echo "iload_4m_ma = $&iload_4m_ma"

* dropout at 4 mA: lowest VDD that keeps vreg within 10 mV of its value at 1.71 V
let vreg_lim = vreg_1v71_v - 0.01
set vreg_lim_text = "$&vreg_lim"
dc vdd 1.9 1.3 -0.002
meas dc vdd_min_4m_v when v(vreg)=$vreg_lim_text fall=1
let headroom_4m_v = vdd_min_4m_v - $vreg_lim_text - 0.01
echo "vdd_min_4m_v = $&vdd_min_4m_v"
echo "headroom_4m_v = $&headroom_4m_v"

* disabled: pass device off
alter @vdd[dc]=$vdd_text
alter @vlen[dc]=0
op
let off_vreg_mv = v(vreg)*1e3
let off_idd_ua = i(vdl)*1e6
echo "off_vreg_mv = $&off_vreg_mv"
echo "off_idd_ua = $&off_idd_ua"
.endc
.end
