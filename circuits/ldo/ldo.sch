v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VBG}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ib_ldo}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=ldo_en}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ldo_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 1u: logic inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ldo_en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {W 0.5u: logic inverter} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib_ldo}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ib_ldo}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {W 4u L 1u lvt: unit of 20 uA, low Vsg for 1.71 V} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib_ldo}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {unit: 20 uA to the NMOS diode} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {W 2u L 1u: NMOS unit, 20 uA} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ib_ldo}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ncas}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {half unit: 10 uA to the cascode bias} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M7 L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=ncas}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VSS}
T {W 1.5u L 2u: cascode gate low enough for amp_out down to 0.2 V} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=pcas}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=VSS}
T {L 2u: 10 uA from the PMOS cascode bias} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 240 0 0 {name=M9 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=pcas}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=pcas}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=VDD}
T {W 2u L 1u lvt: diode sets the PMOS cascode gate} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M10 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=VSS}
T {W 10u: tail of 5 units, 100 uA} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M11 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=fold1}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=VSS}
T {W 160u L 2u: gm and low flicker for 20 nV/rtHz} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=M12 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l45 lab=fold2}
C {lab_pin.sym} 1980 240 0 0 {name=l46 lab=VBG}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 2020 240 0 0 {name=l48 lab=VSS}
T {W 160u: matches M11} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M13 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=ib_ldo}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=fold1}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=VDD}
T {4 units: 80 uA folding source} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=M14 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l54 lab=ib_ldo}
C {lab_pin.sym} 420 510 0 0 {name=l55 lab=fold2}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=VDD}
T {matches M13} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=fold1}
C {lab_pin.sym} 780 480 0 0 {name=l58 lab=pcas}
C {lab_pin.sym} 820 510 0 0 {name=l59 lab=mir}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=VDD}
T {W 4u: cascode, small drop} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=fold2}
C {lab_pin.sym} 1180 480 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 1220 510 0 0 {name=l63 lab=amp_out}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=VDD}
T {matches M15} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l65 lab=mir}
C {lab_pin.sym} 1580 480 0 0 {name=l66 lab=ncas}
C {lab_pin.sym} 1620 510 0 0 {name=l67 lab=mirc1}
C {lab_pin.sym} 1620 480 0 0 {name=l68 lab=VSS}
T {W 4u: cascode of the mirror} 1660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=amp_out}
C {lab_pin.sym} 1980 480 0 0 {name=l70 lab=ncas}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=mirc2}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=VSS}
T {matches M17} 2060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M19 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=mirc1}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=mir}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=VSS}
T {W 6u L 2u: 0.1 V of saturation, so amp_out reaches 0.3 V at ss and cold} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M20 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l77 lab=mirc2}
C {lab_pin.sym} 380 720 0 0 {name=l78 lab=mir}
C {lab_pin.sym} 420 750 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 720 0 0 {name=l80 lab=VSS}
T {matches M19} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=R11 W=1 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 690 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 800 750 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 780 720 0 0 {name=l83 lab=VSS}
T {L 9.5u, 3.1 kOhm: 130 to 320 uA follower load, under 0.6 mA quiescent at ss cold with low resistors; a resistor adds no bias noise} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=M22 L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l84 lab=pgate}
C {lab_pin.sym} 1180 720 0 0 {name=l85 lab=amp_out}
C {lab_pin.sym} 1220 750 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l87 lab=pgate}
T {W 320u lvt: low Vsg for the gate drive at ss and cold; 1/gm sets the gate pole} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 720 0 0 {name=M23 L=0.75 W=700 nf=70 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1580 720 0 0 {name=l89 lab=pgate}
C {lab_pin.sym} 1620 750 0 0 {name=l90 lab=vreg}
C {lab_pin.sym} 1620 720 0 0 {name=l91 lab=VDD}
T {W 700u L 0.75u lvt, one of two: 4 mA at 0.36 V drop, ss and cold; L for ro, W for the gate pole} 1660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=M24 L=0.75 W=700 nf=70 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 720 0 0 {name=l93 lab=pgate}
C {lab_pin.sym} 2020 750 0 0 {name=l94 lab=vreg}
C {lab_pin.sym} 2020 720 0 0 {name=l95 lab=VDD}
T {W 700u L 0.75u lvt, one of two: 4 mA at 0.36 V drop, ss and cold; L for ro, W for the gate pole} 2060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l97 lab=ldo_en}
C {lab_pin.sym} 20 990 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 20 960 0 0 {name=l99 lab=VDD}
T {W 4u: holds the pass device off} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 380 960 0 0 {name=l101 lab=ldo_en}
C {lab_pin.sym} 420 990 0 0 {name=l102 lab=amp_out}
C {lab_pin.sym} 420 960 0 0 {name=l103 lab=VDD}
T {W 1u: turns the follower off} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 780 960 0 0 {name=l105 lab=ldo_en}
C {lab_pin.sym} 820 990 0 0 {name=l106 lab=ib_ldo}
C {lab_pin.sym} 820 960 0 0 {name=l107 lab=VDD}
T {W 1u: turns the PMOS mirrors off} 860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 1180 960 0 0 {name=l109 lab=en_b}
C {lab_pin.sym} 1220 990 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l111 lab=VSS}
T {W 1u: turns the NMOS mirrors off} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l112 lab=ncas}
C {lab_pin.sym} 1580 960 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 1620 990 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1620 960 0 0 {name=l115 lab=VSS}
T {W 1u: turns the cascodes off} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 960 0 0 {name=R1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 930 0 0 {name=l116 lab=vreg}
C {lab_pin.sym} 2000 990 0 0 {name=l117 lab=fb}
C {lab_pin.sym} 1980 960 0 0 {name=l118 lab=VSS}
T {L 5u, 2 kOhm: top of the 1 : 8 divider; low R for noise and the fb pole} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l119 lab=fbm0}
C {lab_pin.sym} 0 1230 0 0 {name=l120 lab=fb}
C {lab_pin.sym} -20 1200 0 0 {name=l121 lab=VSS}
T {same unit as R1: ratio matching} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R3 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l122 lab=fbm1}
C {lab_pin.sym} 400 1230 0 0 {name=l123 lab=fbm0}
C {lab_pin.sym} 380 1200 0 0 {name=l124 lab=VSS}
T {same unit as R1: ratio matching} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R4 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l125 lab=fbm2}
C {lab_pin.sym} 800 1230 0 0 {name=l126 lab=fbm1}
C {lab_pin.sym} 780 1200 0 0 {name=l127 lab=VSS}
T {same unit as R1: ratio matching} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R5 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l128 lab=fbm3}
C {lab_pin.sym} 1200 1230 0 0 {name=l129 lab=fbm2}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=VSS}
T {same unit as R1: ratio matching} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R6 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l131 lab=fbm4}
C {lab_pin.sym} 1600 1230 0 0 {name=l132 lab=fbm3}
C {lab_pin.sym} 1580 1200 0 0 {name=l133 lab=VSS}
T {same unit as R1: ratio matching} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R7 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l134 lab=fbm5}
C {lab_pin.sym} 2000 1230 0 0 {name=l135 lab=fbm4}
C {lab_pin.sym} 1980 1200 0 0 {name=l136 lab=VSS}
T {same unit as R1: ratio matching} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R8 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l137 lab=fbm6}
C {lab_pin.sym} 0 1470 0 0 {name=l138 lab=fbm5}
C {lab_pin.sym} -20 1440 0 0 {name=l139 lab=VSS}
T {same unit as R1: ratio matching} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1440 0 0 {name=R9 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 400 1470 0 0 {name=l141 lab=fbm6}
C {lab_pin.sym} 380 1440 0 0 {name=l142 lab=VSS}
T {same unit as R1: ratio matching} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1440 0 0 {name=R10 W=1 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1410 0 0 {name=l143 lab=amp_out}
C {lab_pin.sym} 800 1470 0 0 {name=l144 lab=ccmid}
C {lab_pin.sym} 780 1440 0 0 {name=l145 lab=VSS}
T {L 55u, 18 kOhm: mid-band gain of the amplifier} 860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1440 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=20 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l146 lab=ccmid}
C {lab_pin.sym} 1200 1470 0 0 {name=l147 lab=VDD}
T {20 x 1.25 pF: zero near 350 kHz; to VDD so the pass gate follows the rail; with R10 it sets the slew and settling at start-up} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1440 0 0 {name=R12 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1410 0 0 {name=l148 lab=amp_out}
C {lab_pin.sym} 1600 1470 0 0 {name=l149 lab=lagmid}
C {lab_pin.sym} 1580 1440 0 0 {name=l150 lab=VSS}
T {L 25u, 8.4 kOhm: gain to 0.32 above 24 MHz, margin at 6 mA} 1660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1440 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1410 0 0 {name=l151 lab=lagmid}
C {lab_pin.sym} 2000 1470 0 0 {name=l152 lab=VDD}
T {0.8 pF: with R12, pole 7.5 MHz, zero 24 MHz} 2060 1480 0 0 0.2 0.2 {}
C {capa.sym} 0 1680 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1650 0 0 {name=l153 lab=amp_out}
C {lab_pin.sym} 0 1710 0 0 {name=l154 lab=VSS}
T {wire load} 60 1720 0 0 0.2 0.2 {}
C {capa.sym} 400 1680 0 0 {name=C3 m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1650 0 0 {name=l155 lab=pgate}
C {lab_pin.sym} 400 1710 0 0 {name=l156 lab=VSS}
T {wire load} 460 1720 0 0 0.2 0.2 {}
