* Gaurel analog top

.subckt gaurel_analog VDD VSS VBG REF CLKOUT ldo_en bias_en out_en band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 cal_en cal_level0 cal_level1 pfd_en div_rst fdiv fcnt

* references and supply
xbias VDD VSS VBG bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias
xldo VDD VSS VBG ib_ldo ldo_en vreg ldo

* oscillator
xvco vreg VSS vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n VSS coil

* feedback divider
xdiv2_cml VDD VSS VBG ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc VDD VSS div2 div_rst div4 div2_tspc
xdiv6_tspc VDD VSS div4 div_rst fcnt fdiv div6_tspc

* phase detector, pump and filter
* The varactors lower the frequency as vtune rises, so a late divider edge (pfd up) must discharge vtune: the
* detector's up pulse drives the pump's down branch.
xpfd VDD VSS REF fdiv pfd_en late lateb early earlyb pfd
xcharge_pump VDD VSS VBG ib_cp ib_rep v04 v08 early earlyb late lateb icp0 icp1 icp2 icp3
+ cal_en cal_level0 cal_level1 vtune charge_pump
xloop_filter vtune VSS loop_filter

* ADC clock
xout_buffer VDD VSS VBG ib_buf out_en tank_p tank_n CLKOUT out_buffer

.ends gaurel_analog
