v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=VBG}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=ib_cml}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=in_p}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=in_n}
C {opin.sym} -300 -80 0 0 {name=p7 lab=out}
T {bias mirror from ib_cml} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib_cml}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_cml}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 2u L 1u: diode for the 20 uA sink, L for matching} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ib_cml}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {nf 5: 5 times 20 uA to the NMOS diode} 410 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {W 16u L 0.5u: unit of 100 uA, tails saturate at 0.2 V} 770 -50 0 0 0.2 0.2 {}
T {input coupling, common mode from VBG} -40 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l13 lab=in_p}
C {lab_pin.sym} 0 250 0 0 {name=l14 lab=clk_p}
T {4x4 um: 32 fF, tank load 15 fF and under 1 fF/V of rail} 30 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 220 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l15 lab=in_n}
C {lab_pin.sym} 360 250 0 0 {name=l16 lab=clk_n}
T {4x4 um: matches C1} 390 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R1 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 190 0 0 {name=l17 lab=VBG}
C {lab_pin.sym} 720 250 0 0 {name=l18 lab=clk_p}
C {lab_pin.sym} 700 220 0 0 {name=l19 lab=VSS}
T {60 kOhm: corner near 60 MHz, light load on the tank} 750 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 220 0 0 {name=R2 W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 190 0 0 {name=l20 lab=VBG}
C {lab_pin.sym} 1080 250 0 0 {name=l21 lab=clk_n}
C {lab_pin.sym} 1060 220 0 0 {name=l22 lab=VSS}
T {60 kOhm: matches R1} 1110 170 0 0 0.2 0.2 {}
T {preamp} -40 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNA1 L=0.5 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l23 lab=tail_a}
C {lab_pin.sym} -20 440 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l26 lab=VSS}
T {nf 8: 800 uA tail} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNA2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l27 lab=ck_n}
C {lab_pin.sym} 340 440 0 0 {name=l28 lab=clk_p}
C {lab_pin.sym} 380 470 0 0 {name=l29 lab=tail_a}
C {lab_pin.sym} 380 440 0 0 {name=l30 lab=VSS}
T {W 12u: gain near 3, so 300 mVpp steers the latch tails} 410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MNA3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l31 lab=ck_p}
C {lab_pin.sym} 700 440 0 0 {name=l32 lab=clk_n}
C {lab_pin.sym} 740 470 0 0 {name=l33 lab=tail_a}
C {lab_pin.sym} 740 440 0 0 {name=l34 lab=VSS}
T {W 12u: matches MNA2} 770 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNA4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l35 lab=ck_p}
C {lab_pin.sym} 1060 440 0 0 {name=l36 lab=clk_p}
C {lab_pin.sym} 1100 470 0 0 {name=l37 lab=ck_p}
C {lab_pin.sym} 1100 440 0 0 {name=l38 lab=VSS}
T {W 4u, drain and source joined: offsets most of the Miller-multiplied gate-drain capacitance of MNA2 and its rail dependence} 1130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MNA5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l39 lab=ck_n}
C {lab_pin.sym} 1420 440 0 0 {name=l40 lab=clk_n}
C {lab_pin.sym} 1460 470 0 0 {name=l41 lab=ck_n}
C {lab_pin.sym} 1460 440 0 0 {name=l42 lab=VSS}
T {W 4u: matches MNA4} 1490 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 440 0 0 {name=RA1 W=2 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 410 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1800 470 0 0 {name=l44 lab=ck_p}
C {lab_pin.sym} 1780 440 0 0 {name=l45 lab=VSS}
T {1224 Ohm: clock common mode 0.49 V below the rail} 1830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RA2 W=2 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 0 690 0 0 {name=l47 lab=ck_n}
C {lab_pin.sym} -20 660 0 0 {name=l48 lab=VSS}
T {1224 Ohm: matches RA1} 30 610 0 0 0.2 0.2 {}
T {master latch} -40 770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNM1 L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l49 lab=tail_m}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 20 910 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l52 lab=VSS}
T {nf 3: 300 uA tail} 50 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MNM2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l53 lab=track_m}
C {lab_pin.sym} 340 880 0 0 {name=l54 lab=ck_p}
C {lab_pin.sym} 380 910 0 0 {name=l55 lab=tail_m}
C {lab_pin.sym} 380 880 0 0 {name=l56 lab=VSS}
T {W 8u: steers the whole tail} 410 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MNM3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l57 lab=hold_m}
C {lab_pin.sym} 700 880 0 0 {name=l58 lab=ck_n}
C {lab_pin.sym} 740 910 0 0 {name=l59 lab=tail_m}
C {lab_pin.sym} 740 880 0 0 {name=l60 lab=VSS}
T {W 8u: matches the tracking side} 770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNM4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l61 lab=master_n}
C {lab_pin.sym} 1060 880 0 0 {name=l62 lab=slave_n}
C {lab_pin.sym} 1100 910 0 0 {name=l63 lab=track_m}
C {lab_pin.sym} 1100 880 0 0 {name=l64 lab=VSS}
T {W 10u: tracking pair, settles within half a 3 GHz cycle} 1130 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=MNM5 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l65 lab=master_p}
C {lab_pin.sym} 1420 880 0 0 {name=l66 lab=slave_p}
C {lab_pin.sym} 1460 910 0 0 {name=l67 lab=track_m}
C {lab_pin.sym} 1460 880 0 0 {name=l68 lab=VSS}
T {W 10u: tracking pair, settles within half a 3 GHz cycle} 1490 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MNM6 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l69 lab=master_n}
C {lab_pin.sym} 1780 880 0 0 {name=l70 lab=master_p}
C {lab_pin.sym} 1820 910 0 0 {name=l71 lab=hold_m}
C {lab_pin.sym} 1820 880 0 0 {name=l72 lab=VSS}
T {W 12u: hold gain well above 1, so the loop starts unaided} 1850 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNM7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l73 lab=master_p}
C {lab_pin.sym} -20 1100 0 0 {name=l74 lab=master_n}
C {lab_pin.sym} 20 1130 0 0 {name=l75 lab=hold_m}
C {lab_pin.sym} 20 1100 0 0 {name=l76 lab=VSS}
T {W 12u: hold gain well above 1, so the loop starts unaided} 50 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1100 0 0 {name=RM1 W=2 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1070 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 360 1130 0 0 {name=l78 lab=master_p}
C {lab_pin.sym} 340 1100 0 0 {name=l79 lab=VSS}
T {1923 Ohm: 0.58 V swing} 390 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1100 0 0 {name=RM2 W=2 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1070 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 720 1130 0 0 {name=l81 lab=master_n}
C {lab_pin.sym} 700 1100 0 0 {name=l82 lab=VSS}
T {1923 Ohm: 0.58 V swing} 750 1050 0 0 0.2 0.2 {}
T {slave latch} -40 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNS1 L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l83 lab=tail_s}
C {lab_pin.sym} -20 1320 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 20 1350 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l86 lab=VSS}
T {nf 3: 300 uA tail} 50 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=MNS2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l87 lab=track_s}
C {lab_pin.sym} 340 1320 0 0 {name=l88 lab=ck_n}
C {lab_pin.sym} 380 1350 0 0 {name=l89 lab=tail_s}
C {lab_pin.sym} 380 1320 0 0 {name=l90 lab=VSS}
T {W 8u: steers the whole tail} 410 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MNS3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l91 lab=hold_s}
C {lab_pin.sym} 700 1320 0 0 {name=l92 lab=ck_p}
C {lab_pin.sym} 740 1350 0 0 {name=l93 lab=tail_s}
C {lab_pin.sym} 740 1320 0 0 {name=l94 lab=VSS}
T {W 8u: matches the tracking side} 770 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=MNS4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 0 {name=l95 lab=slave_n}
C {lab_pin.sym} 1060 1320 0 0 {name=l96 lab=master_p}
C {lab_pin.sym} 1100 1350 0 0 {name=l97 lab=track_s}
C {lab_pin.sym} 1100 1320 0 0 {name=l98 lab=VSS}
T {W 10u: tracking pair, settles within half a 3 GHz cycle} 1130 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=MNS5 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l99 lab=slave_p}
C {lab_pin.sym} 1420 1320 0 0 {name=l100 lab=master_n}
C {lab_pin.sym} 1460 1350 0 0 {name=l101 lab=track_s}
C {lab_pin.sym} 1460 1320 0 0 {name=l102 lab=VSS}
T {W 10u: tracking pair, settles within half a 3 GHz cycle} 1490 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MNS6 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l103 lab=slave_n}
C {lab_pin.sym} 1780 1320 0 0 {name=l104 lab=slave_p}
C {lab_pin.sym} 1820 1350 0 0 {name=l105 lab=hold_s}
C {lab_pin.sym} 1820 1320 0 0 {name=l106 lab=VSS}
T {W 12u: hold gain well above 1, so the loop starts unaided} 1850 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNS7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l107 lab=slave_p}
C {lab_pin.sym} -20 1540 0 0 {name=l108 lab=slave_n}
C {lab_pin.sym} 20 1570 0 0 {name=l109 lab=hold_s}
C {lab_pin.sym} 20 1540 0 0 {name=l110 lab=VSS}
T {W 12u: hold gain well above 1, so the loop starts unaided} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1540 0 0 {name=RS1 W=2 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1510 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 360 1570 0 0 {name=l112 lab=slave_p}
C {lab_pin.sym} 340 1540 0 0 {name=l113 lab=VSS}
T {1923 Ohm: 0.58 V swing} 390 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1540 0 0 {name=RS2 W=2 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1510 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 720 1570 0 0 {name=l115 lab=slave_n}
C {lab_pin.sym} 700 1540 0 0 {name=l116 lab=VSS}
T {1923 Ohm: 0.58 V swing} 750 1490 0 0 0.2 0.2 {}
T {CML to CMOS, the inverter on slave_n only balances the latch load} -40 1650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CC model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l117 lab=slave_p}
C {lab_pin.sym} 0 1790 0 0 {name=l118 lab=cmos_in}
T {6x6 um: 72 fF, passes 0.95 GHz with little loss} 30 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1760 0 0 {name=RC W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1730 0 0 {name=l119 lab=cmos_mid}
C {lab_pin.sym} 360 1790 0 0 {name=l120 lab=cmos_in}
C {lab_pin.sym} 340 1760 0 0 {name=l121 lab=VSS}
T {56 kOhm: biases the inverter at its threshold} 390 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=MPC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l122 lab=cmos_mid}
C {lab_pin.sym} 700 1760 0 0 {name=l123 lab=cmos_in}
C {lab_pin.sym} 740 1730 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 740 1760 0 0 {name=l125 lab=VDD}
T {W 2u: gain above 2 at 1.5 GHz, slow and cold} 770 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=MNC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 0 {name=l126 lab=cmos_mid}
C {lab_pin.sym} 1060 1760 0 0 {name=l127 lab=cmos_in}
C {lab_pin.sym} 1100 1790 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 1100 1760 0 0 {name=l129 lab=VSS}
T {W 1u: gain above 2 at 1.5 GHz, slow and cold} 1130 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1760 0 0 {name=CD model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1730 0 0 {name=l130 lab=slave_n}
C {lab_pin.sym} 1440 1790 0 0 {name=l131 lab=dummy_in}
T {6x6 um: 72 fF, passes 0.95 GHz with little loss} 1470 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1760 0 0 {name=RD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1730 0 0 {name=l132 lab=dummy_out}
C {lab_pin.sym} 1800 1790 0 0 {name=l133 lab=dummy_in}
C {lab_pin.sym} 1780 1760 0 0 {name=l134 lab=VSS}
T {56 kOhm: biases the inverter at its threshold} 1830 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l135 lab=dummy_out}
C {lab_pin.sym} -20 1980 0 0 {name=l136 lab=dummy_in}
C {lab_pin.sym} 20 1950 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 20 1980 0 0 {name=l138 lab=VDD}
T {W 2u: gain above 2 at 1.5 GHz, slow and cold} 50 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1950 0 0 {name=l139 lab=dummy_out}
C {lab_pin.sym} 340 1980 0 0 {name=l140 lab=dummy_in}
C {lab_pin.sym} 380 2010 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 380 1980 0 0 {name=l142 lab=VSS}
T {W 1u: gain above 2 at 1.5 GHz, slow and cold} 410 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2010 0 0 {name=l143 lab=cmos_out_b}
C {lab_pin.sym} 700 1980 0 0 {name=l144 lab=cmos_mid}
C {lab_pin.sym} 740 1950 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 740 1980 0 0 {name=l146 lab=VDD}
T {W 2u: squares the edge} 770 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 0 {name=l147 lab=cmos_out_b}
C {lab_pin.sym} 1060 1980 0 0 {name=l148 lab=cmos_mid}
C {lab_pin.sym} 1100 2010 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1100 1980 0 0 {name=l150 lab=VSS}
T {W 1u: squares the edge} 1130 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1980 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2010 0 0 {name=l151 lab=out}
C {lab_pin.sym} 1420 1980 0 0 {name=l152 lab=cmos_out_b}
C {lab_pin.sym} 1460 1950 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1460 1980 0 0 {name=l154 lab=VDD}
T {W 4u: drives the TSPC clock, 15 fF} 1490 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1980 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 0 {name=l155 lab=out}
C {lab_pin.sym} 1780 1980 0 0 {name=l156 lab=cmos_out_b}
C {lab_pin.sym} 1820 2010 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1820 1980 0 0 {name=l158 lab=VSS}
T {W 2u: drives the TSPC clock, 15 fF} 1850 1930 0 0 0.2 0.2 {}
T {wire loads} -40 2090 0 0 0.3 0.3 {}
C {capa.sym} 0 2200 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 0 {name=l159 lab=clk_p}
C {lab_pin.sym} 0 2230 0 0 {name=l160 lab=VSS}
T {wire load} 30 2190 0 0 0.2 0.2 {}
C {capa.sym} 360 2200 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2170 0 0 {name=l161 lab=clk_n}
C {lab_pin.sym} 360 2230 0 0 {name=l162 lab=VSS}
T {wire load} 390 2190 0 0 0.2 0.2 {}
C {capa.sym} 720 2200 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2170 0 0 {name=l163 lab=ck_p}
C {lab_pin.sym} 720 2230 0 0 {name=l164 lab=VSS}
T {wire load} 750 2190 0 0 0.2 0.2 {}
C {capa.sym} 1080 2200 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 2170 0 0 {name=l165 lab=ck_n}
C {lab_pin.sym} 1080 2230 0 0 {name=l166 lab=VSS}
T {wire load} 1110 2190 0 0 0.2 0.2 {}
C {capa.sym} 1440 2200 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 2170 0 0 {name=l167 lab=master_p}
C {lab_pin.sym} 1440 2230 0 0 {name=l168 lab=VSS}
T {wire load} 1470 2190 0 0 0.2 0.2 {}
C {capa.sym} 1800 2200 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 2170 0 0 {name=l169 lab=master_n}
C {lab_pin.sym} 1800 2230 0 0 {name=l170 lab=VSS}
T {wire load} 1830 2190 0 0 0.2 0.2 {}
C {capa.sym} 0 2420 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2390 0 0 {name=l171 lab=slave_p}
C {lab_pin.sym} 0 2450 0 0 {name=l172 lab=VSS}
T {wire load} 30 2410 0 0 0.2 0.2 {}
C {capa.sym} 360 2420 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 2390 0 0 {name=l173 lab=slave_n}
C {lab_pin.sym} 360 2450 0 0 {name=l174 lab=VSS}
T {wire load} 390 2410 0 0 0.2 0.2 {}
C {capa.sym} 720 2420 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 2390 0 0 {name=l175 lab=cmos_mid}
C {lab_pin.sym} 720 2450 0 0 {name=l176 lab=VSS}
T {wire load} 750 2410 0 0 0.2 0.2 {}
C {capa.sym} 1080 2420 0 0 {name=C19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 2390 0 0 {name=l177 lab=out}
C {lab_pin.sym} 1080 2450 0 0 {name=l178 lab=VSS}
T {wire load} 1110 2410 0 0 0.2 0.2 {}
