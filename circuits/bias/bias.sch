v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VBG}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=bias_en}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ib_ldo}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ib_cp}
C {opin.sym} -400 -80 0 0 {name=p7 lab=ib_rep}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ib_cml}
C {opin.sym} -400 -40 0 0 {name=p9 lab=ib_buf}
C {opin.sym} -400 -20 0 0 {name=p10 lab=vladder}
C {opin.sym} -400 0 0 0 {name=p11 lab=v04}
C {opin.sym} -400 20 0 0 {name=p12 lab=v08}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 1u: logic inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {W 0.5u: logic inverter} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {W 4u L 1u lvt: PMOS unit, headroom at 1.71 V} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {matches M3} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {W 10u L 2u: NMOS unit, L for matching} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ns}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {K = 4: sets gm with the resistor} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R1 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=ns}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l27 lab=VSS}
T {L 11.5u, 4 kOhm: 20 uA constant-gm} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M7 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=su}
C {lab_pin.sym} 420 240 0 0 {name=l31 lab=VDD}
T {L 8u: weak pull-up, under 2 uA} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l32 lab=su}
C {lab_pin.sym} 780 240 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 270 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l35 lab=VSS}
T {W 1u: overpowers M7 once running} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1180 240 0 0 {name=l37 lab=su}
C {lab_pin.sym} 1220 270 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1220 240 0 0 {name=l39 lab=VSS}
T {W 1u: kicks the core out of zero} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l40 lab=su}
C {lab_pin.sym} 1580 240 0 0 {name=l41 lab=en_b}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=l43 lab=VSS}
T {W 0.5u: start-up off when disabled} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1980 240 0 0 {name=l45 lab=bias_en}
C {lab_pin.sym} 2020 270 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 2020 240 0 0 {name=l47 lab=VDD}
T {W 1u: PMOS gates off} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l48 lab=nb}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 20 510 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l51 lab=VSS}
T {W 1u: NMOS gates off} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M13 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l52 lab=ib_ldo}
C {lab_pin.sym} 380 480 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 420 510 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l55 lab=VSS}
T {matches M5: 20 uA sink} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M14 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l56 lab=ib_rep}
C {lab_pin.sym} 780 480 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 820 510 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l59 lab=VSS}
T {matches M5: 20 uA sink} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M15 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l60 lab=ib_cml}
C {lab_pin.sym} 1180 480 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 1220 510 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l63 lab=VSS}
T {matches M5: 20 uA sink} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=M16 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l64 lab=ib_buf}
C {lab_pin.sym} 1580 480 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1620 510 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l67 lab=VSS}
T {matches M5: 20 uA sink} 1660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M17 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l68 lab=otail}
C {lab_pin.sym} 1980 480 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 2020 510 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l71 lab=VSS}
T {matches M5: 20 uA OTA tail} 2060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M18 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l72 lab=ocp}
C {lab_pin.sym} -20 720 0 0 {name=l73 lab=v08}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=otail}
C {lab_pin.sym} 20 720 0 0 {name=l75 lab=VSS}
T {W 4u lvt: input at 0.8 V leaves the tail 0.3 V} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 720 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l76 lab=od1}
C {lab_pin.sym} 380 720 0 0 {name=l77 lab=xcp}
C {lab_pin.sym} 420 750 0 0 {name=l78 lab=otail}
C {lab_pin.sym} 420 720 0 0 {name=l79 lab=VSS}
T {matches the other input} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 720 0 0 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 780 720 0 0 {name=l81 lab=od1}
C {lab_pin.sym} 820 750 0 0 {name=l82 lab=od1}
C {lab_pin.sym} 820 720 0 0 {name=l83 lab=VDD}
T {PMOS unit: OTA load} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=M21 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 720 0 0 {name=l85 lab=od1}
C {lab_pin.sym} 1220 750 0 0 {name=l86 lab=ocp}
C {lab_pin.sym} 1220 720 0 0 {name=l87 lab=VDD}
T {PMOS unit: OTA load} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 720 0 0 {name=M22 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1580 720 0 0 {name=l89 lab=ocp}
C {lab_pin.sym} 1620 750 0 0 {name=l90 lab=xcp}
C {lab_pin.sym} 1620 720 0 0 {name=l91 lab=VDD}
T {W 4u L 2u lvt: passes v08 / R; low gm keeps the OTA loop stable} 1660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=M23 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 720 0 0 {name=l93 lab=ocp}
C {lab_pin.sym} 2020 750 0 0 {name=l94 lab=ncp}
C {lab_pin.sym} 2020 720 0 0 {name=l95 lab=VDD}
T {matches the source: copy of v08 / R} 2060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R2 W=1 L=122 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l96 lab=xcp}
C {lab_pin.sym} 0 990 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=VSS}
T {L 122u, 40 kOhm: 20 uA at v08 = 0.8 V} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l99 lab=ocp}
C {lab_pin.sym} 400 990 0 0 {name=l100 lab=VDD}
T {2.05 pF: OTA dominant pole} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M24 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l101 lab=ncp}
C {lab_pin.sym} 780 960 0 0 {name=l102 lab=ncp}
C {lab_pin.sym} 820 990 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l104 lab=VSS}
T {NMOS unit diode} 860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M25 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l105 lab=ib_cp}
C {lab_pin.sym} 1180 960 0 0 {name=l106 lab=ncp}
C {lab_pin.sym} 1220 990 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l108 lab=VSS}
T {matches the diode: 20 uA sink} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 960 0 0 {name=l110 lab=bias_en}
C {lab_pin.sym} 1620 990 0 0 {name=l111 lab=ocp}
C {lab_pin.sym} 1620 960 0 0 {name=l112 lab=VDD}
T {W 1u: pump source off} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l113 lab=ncp}
C {lab_pin.sym} 1980 960 0 0 {name=l114 lab=en_b}
C {lab_pin.sym} 2020 990 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2020 960 0 0 {name=l116 lab=VSS}
T {W 1u: pump sink off} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R3 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l117 lab=lad1}
C {lab_pin.sym} 0 1230 0 0 {name=l118 lab=lad0}
C {lab_pin.sym} -20 1200 0 0 {name=l119 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R4 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l120 lab=lad2}
C {lab_pin.sym} 400 1230 0 0 {name=l121 lab=lad1}
C {lab_pin.sym} 380 1200 0 0 {name=l122 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R5 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l123 lab=lad3}
C {lab_pin.sym} 800 1230 0 0 {name=l124 lab=lad2}
C {lab_pin.sym} 780 1200 0 0 {name=l125 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R6 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l126 lab=lad4}
C {lab_pin.sym} 1200 1230 0 0 {name=l127 lab=lad3}
C {lab_pin.sym} 1180 1200 0 0 {name=l128 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R7 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l129 lab=lad5}
C {lab_pin.sym} 1600 1230 0 0 {name=l130 lab=lad4}
C {lab_pin.sym} 1580 1200 0 0 {name=l131 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R8 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l132 lab=lad6}
C {lab_pin.sym} 2000 1230 0 0 {name=l133 lab=lad5}
C {lab_pin.sym} 1980 1200 0 0 {name=l134 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R9 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l135 lab=lad7}
C {lab_pin.sym} 0 1470 0 0 {name=l136 lab=lad6}
C {lab_pin.sym} -20 1440 0 0 {name=l137 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1440 0 0 {name=R10 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 0 {name=l138 lab=v04}
C {lab_pin.sym} 400 1470 0 0 {name=l139 lab=lad7}
C {lab_pin.sym} 380 1440 0 0 {name=l140 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1440 0 0 {name=R11 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1410 0 0 {name=l141 lab=lad9}
C {lab_pin.sym} 800 1470 0 0 {name=l142 lab=v04}
C {lab_pin.sym} 780 1440 0 0 {name=l143 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1440 0 0 {name=R12 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l144 lab=lad10}
C {lab_pin.sym} 1200 1470 0 0 {name=l145 lab=lad9}
C {lab_pin.sym} 1180 1440 0 0 {name=l146 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1440 0 0 {name=R13 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1410 0 0 {name=l147 lab=lad11}
C {lab_pin.sym} 1600 1470 0 0 {name=l148 lab=lad10}
C {lab_pin.sym} 1580 1440 0 0 {name=l149 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1440 0 0 {name=R14 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1410 0 0 {name=l150 lab=lad12}
C {lab_pin.sym} 2000 1470 0 0 {name=l151 lab=lad11}
C {lab_pin.sym} 1980 1440 0 0 {name=l152 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 2060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=R15 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1650 0 0 {name=l153 lab=lad13}
C {lab_pin.sym} 0 1710 0 0 {name=l154 lab=lad12}
C {lab_pin.sym} -20 1680 0 0 {name=l155 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 60 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1680 0 0 {name=R16 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1650 0 0 {name=l156 lab=lad14}
C {lab_pin.sym} 400 1710 0 0 {name=l157 lab=lad13}
C {lab_pin.sym} 380 1680 0 0 {name=l158 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 460 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1680 0 0 {name=R17 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1650 0 0 {name=l159 lab=lad15}
C {lab_pin.sym} 800 1710 0 0 {name=l160 lab=lad14}
C {lab_pin.sym} 780 1680 0 0 {name=l161 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 860 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1680 0 0 {name=R18 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l162 lab=v08}
C {lab_pin.sym} 1200 1710 0 0 {name=l163 lab=lad15}
C {lab_pin.sym} 1180 1680 0 0 {name=l164 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1260 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1680 0 0 {name=R19 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1650 0 0 {name=l165 lab=lad17}
C {lab_pin.sym} 1600 1710 0 0 {name=l166 lab=v08}
C {lab_pin.sym} 1580 1680 0 0 {name=l167 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1660 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1680 0 0 {name=R20 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1650 0 0 {name=l168 lab=lad18}
C {lab_pin.sym} 2000 1710 0 0 {name=l169 lab=lad17}
C {lab_pin.sym} 1980 1680 0 0 {name=l170 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 2060 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=R21 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1890 0 0 {name=l171 lab=lad19}
C {lab_pin.sym} 0 1950 0 0 {name=l172 lab=lad18}
C {lab_pin.sym} -20 1920 0 0 {name=l173 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1920 0 0 {name=R22 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1890 0 0 {name=l174 lab=lad20}
C {lab_pin.sym} 400 1950 0 0 {name=l175 lab=lad19}
C {lab_pin.sym} 380 1920 0 0 {name=l176 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1920 0 0 {name=R23 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1890 0 0 {name=l177 lab=lad21}
C {lab_pin.sym} 800 1950 0 0 {name=l178 lab=lad20}
C {lab_pin.sym} 780 1920 0 0 {name=l179 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1920 0 0 {name=R24 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1890 0 0 {name=l180 lab=lad22}
C {lab_pin.sym} 1200 1950 0 0 {name=l181 lab=lad21}
C {lab_pin.sym} 1180 1920 0 0 {name=l182 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1920 0 0 {name=R25 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1890 0 0 {name=l183 lab=lad23}
C {lab_pin.sym} 1600 1950 0 0 {name=l184 lab=lad22}
C {lab_pin.sym} 1580 1920 0 0 {name=l185 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 1660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1920 0 0 {name=R26 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1890 0 0 {name=l186 lab=VBG}
C {lab_pin.sym} 2000 1950 0 0 {name=l187 lab=lad23}
C {lab_pin.sym} 1980 1920 0 0 {name=l188 lab=VSS}
T {ladder unit, 10 kOhm: 5 uA from VBG} 2060 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l189 lab=lad0}
C {lab_pin.sym} -20 2160 0 0 {name=l190 lab=bias_en}
C {lab_pin.sym} 20 2190 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 20 2160 0 0 {name=l192 lab=VSS}
T {W 4u: cuts the ladder when disabled, 0.1% tap error} 60 2200 0 0 0.2 0.2 {}
C {capa.sym} 400 2160 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2130 0 0 {name=l193 lab=nb}
C {lab_pin.sym} 400 2190 0 0 {name=l194 lab=VSS}
T {wire load} 460 2200 0 0 0.2 0.2 {}
C {capa.sym} 800 2160 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2130 0 0 {name=l195 lab=pb}
C {lab_pin.sym} 800 2190 0 0 {name=l196 lab=VSS}
T {wire load} 860 2200 0 0 0.2 0.2 {}
T {Varactor and tail string, upper part: the lower 16 units sit in the vco cell} -400 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l701 lab=VBG}
C {lab_pin.sym} 20 2510 0 0 {name=l702 lab=string_top}
C {lab_pin.sym} -20 2480 0 0 {name=l703 lab=en_b}
C {lab_pin.sym} 20 2480 0 0 {name=l704 lab=VBG}
T {W 4u: cuts the string when disabled, under 0.3% level error} 60 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2480 0 0 {name=R27 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2450 0 0 {name=l705 lab=string_top}
C {lab_pin.sym} 400 2510 0 0 {name=l706 lab=string_upper1}
C {lab_pin.sym} 380 2480 0 0 {name=l707 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 460 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2480 0 0 {name=R28 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2450 0 0 {name=l708 lab=string_upper1}
C {lab_pin.sym} 800 2510 0 0 {name=l709 lab=string_upper2}
C {lab_pin.sym} 780 2480 0 0 {name=l710 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 860 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2480 0 0 {name=R29 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2450 0 0 {name=l711 lab=string_upper2}
C {lab_pin.sym} 1200 2510 0 0 {name=l712 lab=string_upper3}
C {lab_pin.sym} 1180 2480 0 0 {name=l713 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 1260 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2480 0 0 {name=R30 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2450 0 0 {name=l714 lab=string_upper3}
C {lab_pin.sym} 1600 2510 0 0 {name=l715 lab=string_upper4}
C {lab_pin.sym} 1580 2480 0 0 {name=l716 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 1660 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2480 0 0 {name=R31 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2450 0 0 {name=l717 lab=string_upper4}
C {lab_pin.sym} 2000 2510 0 0 {name=l718 lab=string_upper5}
C {lab_pin.sym} 1980 2480 0 0 {name=l719 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 2060 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2480 0 0 {name=R32 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2450 0 0 {name=l720 lab=string_upper5}
C {lab_pin.sym} 2400 2510 0 0 {name=l721 lab=string_upper6}
C {lab_pin.sym} 2380 2480 0 0 {name=l722 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 2460 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2480 0 0 {name=R33 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2450 0 0 {name=l723 lab=string_upper6}
C {lab_pin.sym} 2800 2510 0 0 {name=l724 lab=string_upper7}
C {lab_pin.sym} 2780 2480 0 0 {name=l725 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 2860 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 2480 0 0 {name=R34 W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 2450 0 0 {name=l726 lab=string_upper7}
C {lab_pin.sym} 3200 2510 0 0 {name=l727 lab=vladder}
C {lab_pin.sym} 3180 2480 0 0 {name=l728 lab=VSS}
T {string unit, 25k: 50 mV of VBG} 3260 2520 0 0 0.2 0.2 {}
