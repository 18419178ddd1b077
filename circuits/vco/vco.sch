v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=vtune}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=v035}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=band0}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=band1}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=band2}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=band3}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=tank_p}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=tank_n}
T {Cross-coupled pair and tail} -100 -420 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=tank_p}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=tail}
T {W 240u: start-up in band 15 at ss_hot} 40 -350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M2 L=0.15 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 770 -270 0 0 {name=l6 lab=tank_n}
C {lab_pin.sym} 730 -300 0 0 {name=l7 lab=tank_p}
C {lab_pin.sym} 770 -300 0 0 {name=l8 lab=tail}
T {W 240u: start-up in band 15 at ss_hot} 790 -350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M3 L=0.15 W=68 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 1520 -270 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 1480 -300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l12 lab=vreg}
T {W 68u: 3.7 mA in triode, gate at VSS} 1540 -350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=C2 model=cap_mim_m3_1 W=27.1 L=27.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 0 {name=l13 lab=tank_p}
C {lab_pin.sym} 3500 -270 0 0 {name=l14 lab=tank_n}
T {1.47 pF: with the real divider and buffer loads, band 15 reaches 2.35 GHz at ff_cold} 3520 -350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 -300 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 -330 0 0 {name=l15 lab=v035}
C {lab_pin.sym} 2250 -270 0 0 {name=l16 lab=v035_filtered}
C {lab_pin.sym} 2230 -300 0 0 {name=l17 lab=VSS}
T {20k: with C1 a 4 MHz filter on v035} 2270 -350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -300 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2750 -330 0 0 {name=l18 lab=v035_filtered}
C {lab_pin.sym} 2750 -270 0 0 {name=l19 lab=VSS}
T {2 pF: filter and varactor return} 2770 -350 0 0 0 0.2 0.2 {}
T {Varactors} -100 -120 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C10 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l20 lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=l21 lab=gate_p}
T {1 pF: coupling, sets gain against vtune load} 20 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R10 W=0.69 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=vtune}
C {lab_pin.sym} 480 0 0 0 {name=l24 lab=VSS}
T {2k: vtune pole above 40 MHz at ss_hot} 520 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M10 L=0.5 W=46 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1270 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l27 lab=gate_p}
C {lab_pin.sym} 1270 0 0 0 {name=l28 lab=VSS}
T {W 46u L 0.5u: C-V step near 0.5 V} 1290 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M11 L=0.5 W=74 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l29 lab=v035_filtered}
C {lab_pin.sym} 2270 30 0 0 {name=l30 lab=v035_filtered}
C {lab_pin.sym} 2230 0 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 2270 0 0 0 {name=l32 lab=VSS}
T {W 74u L 0.5u: C-V step near 0.9 V, wider to flatten the top} 2290 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C11 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l33 lab=tank_n}
C {lab_pin.sym} 4000 30 0 0 {name=l34 lab=gate_n}
T {1 pF: coupling, sets gain against vtune load} 4020 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 0 0 0 {name=R11 W=0.69 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -30 0 0 {name=l35 lab=gate_n}
C {lab_pin.sym} 4500 30 0 0 {name=l36 lab=vtune}
C {lab_pin.sym} 4480 0 0 0 {name=l37 lab=VSS}
T {2k: vtune pole above 40 MHz at ss_hot} 4520 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5250 0 0 0 {name=M12 L=0.5 W=46 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 -30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 5270 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 5230 0 0 0 {name=l40 lab=gate_n}
C {lab_pin.sym} 5270 0 0 0 {name=l41 lab=VSS}
T {W 46u L 0.5u: C-V step near 0.5 V} 5290 -50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6250 0 0 0 {name=M13 L=0.5 W=74 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6270 -30 0 0 {name=l42 lab=v035_filtered}
C {lab_pin.sym} 6270 30 0 0 {name=l43 lab=v035_filtered}
C {lab_pin.sym} 6230 0 0 0 {name=l44 lab=gate_n}
C {lab_pin.sym} 6270 0 0 0 {name=l45 lab=VSS}
T {W 74u L 0.5u: C-V step near 0.9 V, wider to flatten the top} 6290 -50 0 0 0 0.2 0.2 {}
T {Capacitor bank} -100 180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C20 model=cap_mim_m3_1 W=6.78 L=6.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l46 lab=tank_p}
C {lab_pin.sym} 0 330 0 0 {name=l47 lab=bank_p0}
T {92 fF: LSB, 42 fF across the tank} 20 250 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=C21 model=cap_mim_m3_1 W=6.78 L=6.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l48 lab=tank_n}
C {lab_pin.sym} 750 330 0 0 {name=l49 lab=bank_n0}
T {92 fF: LSB, 42 fF across the tank} 770 250 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=M20 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 270 0 0 {name=l50 lab=bank_p0}
C {lab_pin.sym} 1770 330 0 0 {name=l51 lab=bank_n0}
C {lab_pin.sym} 1730 300 0 0 {name=l52 lab=switch_gate0}
C {lab_pin.sym} 1770 300 0 0 {name=l53 lab=VSS}
T {W 24u: Q near 30 when on, gate at vreg, channel at VSS} 1790 250 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 300 0 0 {name=R20 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 270 0 0 {name=l54 lab=bank_p0}
C {lab_pin.sym} 2750 330 0 0 {name=l55 lab=bank_bias0}
C {lab_pin.sym} 2730 300 0 0 {name=l56 lab=VSS}
T {50k: DC path when off} 2770 250 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3250 300 0 0 {name=R21 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3250 270 0 0 {name=l57 lab=bank_n0}
C {lab_pin.sym} 3250 330 0 0 {name=l58 lab=bank_bias0}
C {lab_pin.sym} 3230 300 0 0 {name=l59 lab=VSS}
T {50k: DC path when off} 3270 250 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=C22 model=cap_mim_m3_1 W=9.58 L=9.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l60 lab=tank_p}
C {lab_pin.sym} 0 580 0 0 {name=l61 lab=bank_p1}
T {2 x LSB} 20 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 550 0 0 {name=C23 model=cap_mim_m3_1 W=9.58 L=9.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 520 0 0 {name=l62 lab=tank_n}
C {lab_pin.sym} 750 580 0 0 {name=l63 lab=bank_n1}
T {2 x LSB} 770 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 550 0 0 {name=M21 L=0.15 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 520 0 0 {name=l64 lab=bank_p1}
C {lab_pin.sym} 1770 580 0 0 {name=l65 lab=bank_n1}
C {lab_pin.sym} 1730 550 0 0 {name=l66 lab=switch_gate1}
C {lab_pin.sym} 1770 550 0 0 {name=l67 lab=VSS}
T {W 48u: 2 x LSB} 1790 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 550 0 0 {name=R22 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 520 0 0 {name=l68 lab=bank_p1}
C {lab_pin.sym} 2750 580 0 0 {name=l69 lab=bank_bias1}
C {lab_pin.sym} 2730 550 0 0 {name=l70 lab=VSS}
T {50k: DC path when off} 2770 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3250 550 0 0 {name=R23 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3250 520 0 0 {name=l71 lab=bank_n1}
C {lab_pin.sym} 3250 580 0 0 {name=l72 lab=bank_bias1}
C {lab_pin.sym} 3230 550 0 0 {name=l73 lab=VSS}
T {50k: DC path when off} 3270 500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C24 model=cap_mim_m3_1 W=13.56 L=13.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l74 lab=tank_p}
C {lab_pin.sym} 0 830 0 0 {name=l75 lab=bank_p2}
T {4 x LSB} 20 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 800 0 0 {name=C25 model=cap_mim_m3_1 W=13.56 L=13.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 770 0 0 {name=l76 lab=tank_n}
C {lab_pin.sym} 750 830 0 0 {name=l77 lab=bank_n2}
T {4 x LSB} 770 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=M22 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 770 0 0 {name=l78 lab=bank_p2}
C {lab_pin.sym} 1770 830 0 0 {name=l79 lab=bank_n2}
C {lab_pin.sym} 1730 800 0 0 {name=l80 lab=switch_gate2}
C {lab_pin.sym} 1770 800 0 0 {name=l81 lab=VSS}
T {W 96u: 4 x LSB} 1790 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 800 0 0 {name=R24 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 770 0 0 {name=l82 lab=bank_p2}
C {lab_pin.sym} 2750 830 0 0 {name=l83 lab=bank_bias2}
C {lab_pin.sym} 2730 800 0 0 {name=l84 lab=VSS}
T {50k: DC path when off} 2770 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3250 800 0 0 {name=R25 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3250 770 0 0 {name=l85 lab=bank_n2}
C {lab_pin.sym} 3250 830 0 0 {name=l86 lab=bank_bias2}
C {lab_pin.sym} 3230 800 0 0 {name=l87 lab=VSS}
T {50k: DC path when off} 3270 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C26 model=cap_mim_m3_1 W=19.16 L=19.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l88 lab=tank_p}
C {lab_pin.sym} 0 1080 0 0 {name=l89 lab=bank_p3}
T {8 x LSB} 20 1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1050 0 0 {name=C27 model=cap_mim_m3_1 W=19.16 L=19.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 1020 0 0 {name=l90 lab=tank_n}
C {lab_pin.sym} 750 1080 0 0 {name=l91 lab=bank_n3}
T {8 x LSB} 770 1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1050 0 0 {name=M23 L=0.15 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1020 0 0 {name=l92 lab=bank_p3}
C {lab_pin.sym} 1770 1080 0 0 {name=l93 lab=bank_n3}
C {lab_pin.sym} 1730 1050 0 0 {name=l94 lab=switch_gate3}
C {lab_pin.sym} 1770 1050 0 0 {name=l95 lab=VSS}
T {W 192u: 8 x LSB} 1790 1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 1050 0 0 {name=R26 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2750 1020 0 0 {name=l96 lab=bank_p3}
C {lab_pin.sym} 2750 1080 0 0 {name=l97 lab=bank_bias3}
C {lab_pin.sym} 2730 1050 0 0 {name=l98 lab=VSS}
T {50k: DC path when off} 2770 1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3250 1050 0 0 {name=R27 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3250 1020 0 0 {name=l99 lab=bank_n3}
C {lab_pin.sym} 3250 1080 0 0 {name=l100 lab=bank_bias3}
C {lab_pin.sym} 3230 1050 0 0 {name=l101 lab=VSS}
T {50k: DC path when off} 3270 1000 0 0 0 0.2 0.2 {}
T {Regulator bypass} -100 1320 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=M30 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 20 1480 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} -20 1450 0 0 {name=l104 lab=bypass}
C {lab_pin.sym} 20 1450 0 0 {name=l105 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 40 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1450 0 0 {name=M31 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1420 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 770 1480 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 730 1450 0 0 {name=l108 lab=bypass}
C {lab_pin.sym} 770 1450 0 0 {name=l109 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 790 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1450 0 0 {name=M32 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1420 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1520 1480 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1480 1450 0 0 {name=l112 lab=bypass}
C {lab_pin.sym} 1520 1450 0 0 {name=l113 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 1540 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1450 0 0 {name=M33 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1420 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2270 1480 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2230 1450 0 0 {name=l116 lab=bypass}
C {lab_pin.sym} 2270 1450 0 0 {name=l117 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 2290 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1450 0 0 {name=M34 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1420 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3020 1480 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2980 1450 0 0 {name=l120 lab=bypass}
C {lab_pin.sym} 3020 1450 0 0 {name=l121 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 3040 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 1450 0 0 {name=M35 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 1420 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 3770 1480 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3730 1450 0 0 {name=l124 lab=bypass}
C {lab_pin.sym} 3770 1450 0 0 {name=l125 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 3790 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1450 0 0 {name=M36 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1420 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 4520 1480 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 4480 1450 0 0 {name=l128 lab=bypass}
C {lab_pin.sym} 4520 1450 0 0 {name=l129 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 4540 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5250 1450 0 0 {name=M37 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 1420 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 5270 1480 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 5230 1450 0 0 {name=l132 lab=bypass}
C {lab_pin.sym} 5270 1450 0 0 {name=l133 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 5290 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1450 0 0 {name=M38 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1420 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 6020 1480 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 5980 1450 0 0 {name=l136 lab=bypass}
C {lab_pin.sym} 6020 1450 0 0 {name=l137 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 6040 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6750 1450 0 0 {name=M39 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6770 1420 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 6770 1480 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 6730 1450 0 0 {name=l140 lab=bypass}
C {lab_pin.sym} 6770 1450 0 0 {name=l141 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 6790 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 1450 0 0 {name=M40 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7520 1420 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 7520 1480 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 7480 1450 0 0 {name=l144 lab=bypass}
C {lab_pin.sym} 7520 1450 0 0 {name=l145 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 7540 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8250 1450 0 0 {name=M41 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8270 1420 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 8270 1480 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 8230 1450 0 0 {name=l148 lab=bypass}
C {lab_pin.sym} 8270 1450 0 0 {name=l149 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 8290 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1450 0 0 {name=M42 L=10 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1420 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 9020 1480 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 8980 1450 0 0 {name=l152 lab=bypass}
C {lab_pin.sym} 9020 1450 0 0 {name=l153 lab=VSS}
T {W 1000u L 10u: 78 pF each, 1 nF in all} 9040 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=R30 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l154 lab=vreg}
C {lab_pin.sym} 0 1730 0 0 {name=l155 lab=bypass}
C {lab_pin.sym} -20 1700 0 0 {name=l156 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 20 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1700 0 0 {name=R31 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1670 0 0 {name=l157 lab=vreg}
C {lab_pin.sym} 750 1730 0 0 {name=l158 lab=bypass}
C {lab_pin.sym} 730 1700 0 0 {name=l159 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 770 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1700 0 0 {name=R32 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1670 0 0 {name=l160 lab=vreg}
C {lab_pin.sym} 1500 1730 0 0 {name=l161 lab=bypass}
C {lab_pin.sym} 1480 1700 0 0 {name=l162 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 1520 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 1700 0 0 {name=R33 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 1670 0 0 {name=l163 lab=vreg}
C {lab_pin.sym} 2250 1730 0 0 {name=l164 lab=bypass}
C {lab_pin.sym} 2230 1700 0 0 {name=l165 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 2270 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1700 0 0 {name=R34 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1670 0 0 {name=l166 lab=vreg}
C {lab_pin.sym} 3000 1730 0 0 {name=l167 lab=bypass}
C {lab_pin.sym} 2980 1700 0 0 {name=l168 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 3020 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3750 1700 0 0 {name=R35 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3750 1670 0 0 {name=l169 lab=vreg}
C {lab_pin.sym} 3750 1730 0 0 {name=l170 lab=bypass}
C {lab_pin.sym} 3730 1700 0 0 {name=l171 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 3770 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 1700 0 0 {name=R36 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 1670 0 0 {name=l172 lab=vreg}
C {lab_pin.sym} 4500 1730 0 0 {name=l173 lab=bypass}
C {lab_pin.sym} 4480 1700 0 0 {name=l174 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 4520 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5250 1700 0 0 {name=R37 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5250 1670 0 0 {name=l175 lab=vreg}
C {lab_pin.sym} 5250 1730 0 0 {name=l176 lab=bypass}
C {lab_pin.sym} 5230 1700 0 0 {name=l177 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 5270 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6000 1700 0 0 {name=R38 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 1670 0 0 {name=l400 lab=vreg}
C {lab_pin.sym} 6000 1730 0 0 {name=l401 lab=bypass}
C {lab_pin.sym} 5980 1700 0 0 {name=l402 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 6020 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6750 1700 0 0 {name=R39 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6750 1670 0 0 {name=l403 lab=vreg}
C {lab_pin.sym} 6750 1730 0 0 {name=l404 lab=bypass}
C {lab_pin.sym} 6730 1700 0 0 {name=l405 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 6770 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7500 1700 0 0 {name=R40 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7500 1670 0 0 {name=l406 lab=vreg}
C {lab_pin.sym} 7500 1730 0 0 {name=l407 lab=bypass}
C {lab_pin.sym} 7480 1700 0 0 {name=l408 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 7520 1650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8250 1700 0 0 {name=R41 W=5.73 L=0.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8250 1670 0 0 {name=l409 lab=vreg}
C {lab_pin.sym} 8250 1730 0 0 {name=l410 lab=bypass}
C {lab_pin.sym} 8230 1700 0 0 {name=l411 lab=VSS}
T {121 Ohm each, 10 Ohm in all} 8270 1650 0 0 0 0.2 0.2 {}
T {Wire loads} -100 1850 0 0 0 0.2 0.2 {}
C {capa.sym} 0 1950 0 0 {name=C40 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1920 0 0 {name=l178 lab=tank_p}
C {lab_pin.sym} 0 1980 0 0 {name=l179 lab=VSS}
T {wire load, estimated} 20 1900 0 0 0 0.2 0.2 {}
C {capa.sym} 500 1950 0 0 {name=C41 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 1920 0 0 {name=l180 lab=tank_n}
C {lab_pin.sym} 500 1980 0 0 {name=l181 lab=VSS}
T {wire load, estimated} 520 1900 0 0 0 0.2 0.2 {}
C {capa.sym} 1000 1950 0 0 {name=C42 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1920 0 0 {name=l182 lab=vtune}
C {lab_pin.sym} 1000 1980 0 0 {name=l183 lab=VSS}
T {wire load, estimated} 1020 1900 0 0 0 0.2 0.2 {}
T {Switch gate drivers on vreg} -100 2120 0 0 0 0.2 0.2 {}
T {The band bits swing with the 1.8 V rail, so each switch gate is restored to vreg or VSS here.} -100 2150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l412 lab=vreg}
C {lab_pin.sym} 20 2280 0 0 {name=l413 lab=band0_inverted}
C {lab_pin.sym} -20 2250 0 0 {name=l414 lab=band0}
C {lab_pin.sym} 20 2250 0 0 {name=l415 lab=vreg}
T {W 1u: static, 1.8 V input turns it off} 40 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l416 lab=band0_inverted}
C {lab_pin.sym} 20 2430 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l418 lab=band0}
C {lab_pin.sym} 20 2400 0 0 {name=l419 lab=VSS}
T {W 0.42u: minimum, static} 40 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2250 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2220 0 0 {name=l420 lab=vreg}
C {lab_pin.sym} 520 2280 0 0 {name=l421 lab=switch_gate0}
C {lab_pin.sym} 480 2250 0 0 {name=l422 lab=band0_inverted}
C {lab_pin.sym} 520 2250 0 0 {name=l423 lab=vreg}
T {W 2u: holds the switch gate at vreg} 540 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l424 lab=switch_gate0}
C {lab_pin.sym} 520 2430 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 480 2400 0 0 {name=l426 lab=band0_inverted}
C {lab_pin.sym} 520 2400 0 0 {name=l427 lab=VSS}
T {W 1u: holds the switch gate at VSS} 540 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2250 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2220 0 0 {name=l428 lab=vreg}
C {lab_pin.sym} 1020 2280 0 0 {name=l429 lab=band1_inverted}
C {lab_pin.sym} 980 2250 0 0 {name=l430 lab=band1}
C {lab_pin.sym} 1020 2250 0 0 {name=l431 lab=vreg}
T {W 1u: static, 1.8 V input turns it off} 1040 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l432 lab=band1_inverted}
C {lab_pin.sym} 1020 2430 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 980 2400 0 0 {name=l434 lab=band1}
C {lab_pin.sym} 1020 2400 0 0 {name=l435 lab=VSS}
T {W 0.42u: minimum, static} 1040 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2250 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 0 {name=l436 lab=vreg}
C {lab_pin.sym} 1520 2280 0 0 {name=l437 lab=switch_gate1}
C {lab_pin.sym} 1480 2250 0 0 {name=l438 lab=band1_inverted}
C {lab_pin.sym} 1520 2250 0 0 {name=l439 lab=vreg}
T {W 2u: holds the switch gate at vreg} 1540 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l440 lab=switch_gate1}
C {lab_pin.sym} 1520 2430 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 1480 2400 0 0 {name=l442 lab=band1_inverted}
C {lab_pin.sym} 1520 2400 0 0 {name=l443 lab=VSS}
T {W 1u: holds the switch gate at VSS} 1540 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2250 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2220 0 0 {name=l444 lab=vreg}
C {lab_pin.sym} 2020 2280 0 0 {name=l445 lab=band2_inverted}
C {lab_pin.sym} 1980 2250 0 0 {name=l446 lab=band2}
C {lab_pin.sym} 2020 2250 0 0 {name=l447 lab=vreg}
T {W 1u: static, 1.8 V input turns it off} 2040 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l448 lab=band2_inverted}
C {lab_pin.sym} 2020 2430 0 0 {name=l449 lab=VSS}
C {lab_pin.sym} 1980 2400 0 0 {name=l450 lab=band2}
C {lab_pin.sym} 2020 2400 0 0 {name=l451 lab=VSS}
T {W 0.42u: minimum, static} 2040 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2250 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2220 0 0 {name=l452 lab=vreg}
C {lab_pin.sym} 2520 2280 0 0 {name=l453 lab=switch_gate2}
C {lab_pin.sym} 2480 2250 0 0 {name=l454 lab=band2_inverted}
C {lab_pin.sym} 2520 2250 0 0 {name=l455 lab=vreg}
T {W 2u: holds the switch gate at vreg} 2540 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 0 {name=l456 lab=switch_gate2}
C {lab_pin.sym} 2520 2430 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 2480 2400 0 0 {name=l458 lab=band2_inverted}
C {lab_pin.sym} 2520 2400 0 0 {name=l459 lab=VSS}
T {W 1u: holds the switch gate at VSS} 2540 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2250 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2220 0 0 {name=l460 lab=vreg}
C {lab_pin.sym} 3020 2280 0 0 {name=l461 lab=band3_inverted}
C {lab_pin.sym} 2980 2250 0 0 {name=l462 lab=band3}
C {lab_pin.sym} 3020 2250 0 0 {name=l463 lab=vreg}
T {W 1u: static, 1.8 V input turns it off} 3040 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=l464 lab=band3_inverted}
C {lab_pin.sym} 3020 2430 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 2980 2400 0 0 {name=l466 lab=band3}
C {lab_pin.sym} 3020 2400 0 0 {name=l467 lab=VSS}
T {W 0.42u: minimum, static} 3040 2350 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 2250 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2220 0 0 {name=l468 lab=vreg}
C {lab_pin.sym} 3520 2280 0 0 {name=l469 lab=switch_gate3}
C {lab_pin.sym} 3480 2250 0 0 {name=l470 lab=band3_inverted}
C {lab_pin.sym} 3520 2250 0 0 {name=l471 lab=vreg}
T {W 2u: holds the switch gate at vreg} 3540 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2400 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 0 {name=l472 lab=switch_gate3}
C {lab_pin.sym} 3520 2430 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 3480 2400 0 0 {name=l474 lab=band3_inverted}
C {lab_pin.sym} 3520 2400 0 0 {name=l475 lab=VSS}
T {W 1u: holds the switch gate at VSS} 3540 2350 0 0 0 0.2 0.2 {}
T {Bank bias: v035 keeps the off switch's junctions reverse biased, VSS gives the on switch its full gate drive} -100 2550 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l476 lab=bank_bias0}
C {lab_pin.sym} 20 2730 0 0 {name=l477 lab=v035_filtered}
C {lab_pin.sym} -20 2700 0 0 {name=l478 lab=band0_inverted}
C {lab_pin.sym} 20 2700 0 0 {name=l479 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 40 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2700 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2670 0 0 {name=l480 lab=bank_bias0}
C {lab_pin.sym} 520 2730 0 0 {name=l481 lab=VSS}
C {lab_pin.sym} 480 2700 0 0 {name=l482 lab=switch_gate0}
C {lab_pin.sym} 520 2700 0 0 {name=l483 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 540 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l484 lab=bank_bias1}
C {lab_pin.sym} 1020 2730 0 0 {name=l485 lab=v035_filtered}
C {lab_pin.sym} 980 2700 0 0 {name=l486 lab=band1_inverted}
C {lab_pin.sym} 1020 2700 0 0 {name=l487 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 1040 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l488 lab=bank_bias1}
C {lab_pin.sym} 1520 2730 0 0 {name=l489 lab=VSS}
C {lab_pin.sym} 1480 2700 0 0 {name=l490 lab=switch_gate1}
C {lab_pin.sym} 1520 2700 0 0 {name=l491 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 1540 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l492 lab=bank_bias2}
C {lab_pin.sym} 2020 2730 0 0 {name=l493 lab=v035_filtered}
C {lab_pin.sym} 1980 2700 0 0 {name=l494 lab=band2_inverted}
C {lab_pin.sym} 2020 2700 0 0 {name=l495 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 2040 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2700 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 0 {name=l496 lab=bank_bias2}
C {lab_pin.sym} 2520 2730 0 0 {name=l497 lab=VSS}
C {lab_pin.sym} 2480 2700 0 0 {name=l498 lab=switch_gate2}
C {lab_pin.sym} 2520 2700 0 0 {name=l499 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 2540 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2700 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 0 {name=l500 lab=bank_bias3}
C {lab_pin.sym} 3020 2730 0 0 {name=l501 lab=v035_filtered}
C {lab_pin.sym} 2980 2700 0 0 {name=l502 lab=band3_inverted}
C {lab_pin.sym} 3020 2700 0 0 {name=l503 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 3040 2650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2700 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 2670 0 0 {name=l504 lab=bank_bias3}
C {lab_pin.sym} 3520 2730 0 0 {name=l505 lab=VSS}
C {lab_pin.sym} 3480 2700 0 0 {name=l506 lab=switch_gate3}
C {lab_pin.sym} 3520 2700 0 0 {name=l507 lab=VSS}
T {W 0.42u: minimum, feeds 50k} 3540 2650 0 0 0 0.2 0.2 {}
