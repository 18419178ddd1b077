v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VBG}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=ib_buf}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=out_en}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=in_p}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=in_n}
C {opin.sym} -600 -120 0 0 {name=p8 lab=clkout}
T {bias and enable} -100 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 8u L 1u: 20 uA diode, headroom for the sink} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 470 30 0 0 {name=l6 lab=ib_buf}
C {lab_pin.sym} 430 0 0 0 {name=l7 lab=out_en}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=VSS}
T {W 2u: enable switch, nfet as pbias sits near 0.6 V} 510 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=out_en}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VDD}
T {W 0.5u: holds mirror off when disabled} 960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP4 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1370 30 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1330 0 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1370 0 0 0 {name=l16 lab=VDD}
T {W 16u L 1u: 40 uA, 2x MP1} 1410 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {W 2u L 0.5u: tail mirror unit, 40 uA} 1860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 2270 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2230 0 0 0 {name=l23 lab=en_b}
C {lab_pin.sym} 2270 0 0 0 {name=l24 lab=VSS}
T {W 0.5u: holds tail off} 2310 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=out_en}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {W 1u: enable inverter, light load} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 470 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 430 300 0 0 {name=l31 lab=out_en}
C {lab_pin.sym} 470 300 0 0 {name=l32 lab=VSS}
T {W 0.5u: enable inverter, light load} 510 230 0 0 0.2 0.2 {}
T {input coupling and CML pair} -100 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=in_p}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=gate_p}
T {102 fF: 85% of the tank swing at the gate} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l35 lab=in_n}
C {lab_pin.sym} 450 630 0 0 {name=l36 lab=gate_n}
T {102 fF: 85% of the tank swing at the gate} 510 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l37 lab=VBG}
C {lab_pin.sym} 900 630 0 0 {name=l38 lab=gate_p}
C {lab_pin.sym} 880 600 0 0 {name=l39 lab=VSS}
T {19 k: gate bias from VBG, 2 ns} 960 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 600 0 0 {name=R2 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 570 0 0 {name=l40 lab=VBG}
C {lab_pin.sym} 1350 630 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 1330 600 0 0 {name=l42 lab=VSS}
T {19 k: gate bias from VBG, 2 ns} 1410 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN4 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l43 lab=cml_n}
C {lab_pin.sym} 1820 630 0 0 {name=l44 lab=tail}
C {lab_pin.sym} 1780 600 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 1820 600 0 0 {name=l46 lab=VSS}
T {W 8u: switches the tail on 0.3 V} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=MN5 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 570 0 0 {name=l47 lab=cml_p}
C {lab_pin.sym} 2270 630 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 2230 600 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 2270 600 0 0 {name=l50 lab=VSS}
T {W 8u: switches the tail on 0.3 V} 2310 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN23 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=cml_p}
C {lab_pin.sym} 20 930 0 0 {name=l52 lab=cml_p}
C {lab_pin.sym} -20 900 0 0 {name=l53 lab=gate_p}
C {lab_pin.sym} 20 900 0 0 {name=l54 lab=VSS}
T {W 4u: overlap cancels MN4 Cgd, input C flat with rail} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MN24 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 870 0 0 {name=l55 lab=cml_n}
C {lab_pin.sym} 470 930 0 0 {name=l56 lab=cml_n}
C {lab_pin.sym} 430 900 0 0 {name=l57 lab=gate_n}
C {lab_pin.sym} 470 900 0 0 {name=l58 lab=VSS}
T {W 4u: overlap cancels MN5 Cgd, input C flat with rail} 510 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MN6 L=0.5 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 920 930 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 920 900 0 0 {name=l62 lab=VSS}
T {W 50u L 0.5u: 0.9 mA tail, 25x MN1} 960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 900 0 0 {name=R3 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 870 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1350 930 0 0 {name=l64 lab=cml_p}
C {lab_pin.sym} 1330 900 0 0 {name=l65 lab=VSS}
T {826 Ohm: 0.75 V swing a side} 1410 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=R4 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1800 930 0 0 {name=l67 lab=cml_n}
C {lab_pin.sym} 1780 900 0 0 {name=l68 lab=VSS}
T {826 Ohm: 0.75 V swing a side} 1860 830 0 0 0.2 0.2 {}
T {self-biased converter} -100 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l69 lab=cml_n}
C {lab_pin.sym} 0 1230 0 0 {name=l70 lab=sense_a}
T {53 fF: most of the swing to stage 1} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 1170 0 0 {name=l71 lab=cml_p}
C {lab_pin.sym} 450 1230 0 0 {name=l72 lab=sense_b}
T {53 fF: most of the swing to stage 1} 510 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=R5 W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 0 {name=l73 lab=stage1_a}
C {lab_pin.sym} 900 1230 0 0 {name=l74 lab=sense_a}
C {lab_pin.sym} 880 1200 0 0 {name=l75 lab=VSS}
T {38 k: self bias, 2 ns} 960 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 1200 0 0 {name=R6 W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1170 0 0 {name=l76 lab=stage1_b}
C {lab_pin.sym} 1350 1230 0 0 {name=l77 lab=sense_b}
C {lab_pin.sym} 1330 1200 0 0 {name=l78 lab=VSS}
T {38 k: self bias, 2 ns} 1410 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MP6 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 1230 0 0 {name=l80 lab=head_a}
C {lab_pin.sym} 1780 1200 0 0 {name=l81 lab=en_b}
C {lab_pin.sym} 1820 1200 0 0 {name=l82 lab=VDD}
T {W 16u: header, off holds stage1_a low} 1860 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1200 0 0 {name=MP7 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1170 0 0 {name=l83 lab=head_a}
C {lab_pin.sym} 2270 1230 0 0 {name=l84 lab=stage1_a}
C {lab_pin.sym} 2230 1200 0 0 {name=l85 lab=sense_a}
C {lab_pin.sym} 2270 1200 0 0 {name=l86 lab=VDD}
T {W 7u: trip near mid-rail, gain at ss cold} 2310 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l87 lab=stage1_a}
C {lab_pin.sym} 20 1530 0 0 {name=l88 lab=foot_a}
C {lab_pin.sym} -20 1500 0 0 {name=l89 lab=sense_a}
C {lab_pin.sym} 20 1500 0 0 {name=l90 lab=VSS}
T {W 3u: trip near mid-rail, gain at ss cold} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1500 0 0 {name=MN8 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1470 0 0 {name=l91 lab=foot_a}
C {lab_pin.sym} 470 1530 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 430 1500 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 470 1500 0 0 {name=l94 lab=VSS}
T {W 8u: matches MN9} 510 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MP8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 920 1530 0 0 {name=l96 lab=head_b}
C {lab_pin.sym} 880 1500 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=l98 lab=VDD}
T {W 16u: matches MP6} 960 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1500 0 0 {name=MP9 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1470 0 0 {name=l99 lab=head_b}
C {lab_pin.sym} 1370 1530 0 0 {name=l100 lab=stage1_b}
C {lab_pin.sym} 1330 1500 0 0 {name=l101 lab=sense_b}
C {lab_pin.sym} 1370 1500 0 0 {name=l102 lab=VDD}
T {W 7u: trip near mid-rail, gain at ss cold} 1410 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MN10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l103 lab=stage1_b}
C {lab_pin.sym} 1820 1530 0 0 {name=l104 lab=foot_b}
C {lab_pin.sym} 1780 1500 0 0 {name=l105 lab=sense_b}
C {lab_pin.sym} 1820 1500 0 0 {name=l106 lab=VSS}
T {W 3u: trip near mid-rail, gain at ss cold} 1860 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1500 0 0 {name=MN9 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1470 0 0 {name=l107 lab=foot_b}
C {lab_pin.sym} 2270 1530 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2230 1500 0 0 {name=l109 lab=out_en}
C {lab_pin.sym} 2270 1500 0 0 {name=l110 lab=VSS}
T {W 8u: footer, off holds stage1_b high} 2310 1430 0 0 0.2 0.2 {}
T {inverter chain to clkout} -100 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l112 lab=stage2_a}
C {lab_pin.sym} -20 1800 0 0 {name=l113 lab=stage1_a}
C {lab_pin.sym} 20 1800 0 0 {name=l114 lab=VDD}
T {W 3u: taper 3} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1800 0 0 {name=MN11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1770 0 0 {name=l115 lab=stage2_a}
C {lab_pin.sym} 470 1830 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 430 1800 0 0 {name=l117 lab=stage1_a}
C {lab_pin.sym} 470 1800 0 0 {name=l118 lab=VSS}
T {W 1.5u: taper 3} 510 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MP11 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 920 1830 0 0 {name=l120 lab=stage3_a}
C {lab_pin.sym} 880 1800 0 0 {name=l121 lab=stage2_a}
C {lab_pin.sym} 920 1800 0 0 {name=l122 lab=VDD}
T {W 9u: taper 3} 960 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1800 0 0 {name=MN12 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 0 {name=l123 lab=stage3_a}
C {lab_pin.sym} 1370 1830 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1330 1800 0 0 {name=l125 lab=stage2_a}
C {lab_pin.sym} 1370 1800 0 0 {name=l126 lab=VSS}
T {W 4.5u: taper 3} 1410 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MP12 L=0.15 W=27 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1820 1830 0 0 {name=l128 lab=stage4_a}
C {lab_pin.sym} 1780 1800 0 0 {name=l129 lab=stage3_a}
C {lab_pin.sym} 1820 1800 0 0 {name=l130 lab=VDD}
T {W 27u: taper 3} 1860 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1800 0 0 {name=MN13 L=0.15 W=13.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1770 0 0 {name=l131 lab=stage4_a}
C {lab_pin.sym} 2270 1830 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 2230 1800 0 0 {name=l133 lab=stage3_a}
C {lab_pin.sym} 2270 1800 0 0 {name=l134 lab=VSS}
T {W 13.5u: taper 3} 2310 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MP13 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 20 2130 0 0 {name=l136 lab=clkout}
C {lab_pin.sym} -20 2100 0 0 {name=l137 lab=stage4_a}
C {lab_pin.sym} 20 2100 0 0 {name=l138 lab=VDD}
T {W 60u: 200 fF in 36 ps} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2100 0 0 {name=MN14 L=0.15 W=26 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2070 0 0 {name=l139 lab=clkout}
C {lab_pin.sym} 470 2130 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 430 2100 0 0 {name=l141 lab=stage4_a}
C {lab_pin.sym} 470 2100 0 0 {name=l142 lab=VSS}
T {W 26u: 200 fF in 30 ps, sets 50% duty} 510 2030 0 0 0.2 0.2 {}
T {wire loads} -100 2270 0 0 0.4 0.4 {}
C {capa.sym} 0 2400 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2370 0 0 {name=l143 lab=in_p}
C {lab_pin.sym} 0 2430 0 0 {name=l144 lab=VSS}
T {wire load} 60 2330 0 0 0.2 0.2 {}
C {capa.sym} 450 2400 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2370 0 0 {name=l145 lab=in_n}
C {lab_pin.sym} 450 2430 0 0 {name=l146 lab=VSS}
T {wire load} 510 2330 0 0 0.2 0.2 {}
C {capa.sym} 900 2400 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2370 0 0 {name=l147 lab=cml_p}
C {lab_pin.sym} 900 2430 0 0 {name=l148 lab=VSS}
T {wire load} 960 2330 0 0 0.2 0.2 {}
C {capa.sym} 1350 2400 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 2370 0 0 {name=l149 lab=cml_n}
C {lab_pin.sym} 1350 2430 0 0 {name=l150 lab=VSS}
T {wire load} 1410 2330 0 0 0.2 0.2 {}
C {capa.sym} 1800 2400 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 2370 0 0 {name=l151 lab=stage1_a}
C {lab_pin.sym} 1800 2430 0 0 {name=l152 lab=VSS}
T {wire load} 1860 2330 0 0 0.2 0.2 {}
C {capa.sym} 2250 2400 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2250 2370 0 0 {name=l153 lab=stage1_b}
C {lab_pin.sym} 2250 2430 0 0 {name=l154 lab=VSS}
T {wire load} 2310 2330 0 0 0.2 0.2 {}
C {capa.sym} 0 2700 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2670 0 0 {name=l155 lab=stage2_a}
C {lab_pin.sym} 0 2730 0 0 {name=l156 lab=VSS}
T {wire load} 60 2630 0 0 0.2 0.2 {}
C {capa.sym} 450 2700 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 450 2670 0 0 {name=l157 lab=stage2_b}
C {lab_pin.sym} 450 2730 0 0 {name=l158 lab=VSS}
T {wire load} 510 2630 0 0 0.2 0.2 {}
C {capa.sym} 900 2700 0 0 {name=C16 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2670 0 0 {name=l159 lab=stage3_a}
C {lab_pin.sym} 900 2730 0 0 {name=l160 lab=VSS}
T {wire load} 960 2630 0 0 0.2 0.2 {}
C {capa.sym} 1350 2700 0 0 {name=C17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 2670 0 0 {name=l161 lab=stage3_b}
C {lab_pin.sym} 1350 2730 0 0 {name=l162 lab=VSS}
T {wire load} 1410 2630 0 0 0.2 0.2 {}
C {capa.sym} 1800 2700 0 0 {name=C18 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 2670 0 0 {name=l163 lab=stage4_a}
C {lab_pin.sym} 1800 2730 0 0 {name=l164 lab=VSS}
T {wire load} 1860 2630 0 0 0.2 0.2 {}
C {capa.sym} 2250 2700 0 0 {name=C19 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2250 2670 0 0 {name=l165 lab=clkout}
C {lab_pin.sym} 2250 2730 0 0 {name=l166 lab=VSS}
T {wire load} 2310 2630 0 0 0.2 0.2 {}
T {chain side b, load match} -100 2870 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MP14 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 20 3030 0 0 {name=l168 lab=stage2_b}
C {lab_pin.sym} -20 3000 0 0 {name=l169 lab=stage1_b}
C {lab_pin.sym} 20 3000 0 0 {name=l170 lab=VDD}
T {W 3u: matches MP10} 60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 3000 0 0 {name=MN15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2970 0 0 {name=l171 lab=stage2_b}
C {lab_pin.sym} 470 3030 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 430 3000 0 0 {name=l173 lab=stage1_b}
C {lab_pin.sym} 470 3000 0 0 {name=l174 lab=VSS}
T {W 1.5u: matches MN11} 510 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3000 0 0 {name=MP19 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 920 3030 0 0 {name=l176 lab=stage3_b}
C {lab_pin.sym} 880 3000 0 0 {name=l177 lab=stage2_b}
C {lab_pin.sym} 920 3000 0 0 {name=l178 lab=VDD}
T {W 9u: matches MP11} 960 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3000 0 0 {name=MN21 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2970 0 0 {name=l179 lab=stage3_b}
C {lab_pin.sym} 1370 3030 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 1330 3000 0 0 {name=l181 lab=stage2_b}
C {lab_pin.sym} 1370 3000 0 0 {name=l182 lab=VSS}
T {W 4.5u: matches MN12} 1410 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3000 0 0 {name=MP20 L=0.15 W=27 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1820 3030 0 0 {name=l184 lab=stage4_b}
C {lab_pin.sym} 1780 3000 0 0 {name=l185 lab=stage3_b}
C {lab_pin.sym} 1820 3000 0 0 {name=l186 lab=VDD}
T {W 27u: load of stage3_b as stage3_a} 1860 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3000 0 0 {name=MN22 L=0.15 W=13.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 2970 0 0 {name=l187 lab=stage4_b}
C {lab_pin.sym} 2270 3030 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 2230 3000 0 0 {name=l189 lab=stage3_b}
C {lab_pin.sym} 2270 3000 0 0 {name=l190 lab=VSS}
T {W 13.5u: load of stage3_b as stage3_a} 2310 2930 0 0 0.2 0.2 {}
T {cross-coupled pairs} -100 3170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPX2a L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 20 3330 0 0 {name=l192 lab=stage2_b}
C {lab_pin.sym} -20 3300 0 0 {name=l193 lab=stage2_a}
C {lab_pin.sym} 20 3300 0 0 {name=l194 lab=VDD}
T {W 0.9u: ties the sides, 30% of stage} 60 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 3300 0 0 {name=MNX2a L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 3270 0 0 {name=l195 lab=stage2_b}
C {lab_pin.sym} 470 3330 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 430 3300 0 0 {name=l197 lab=stage2_a}
C {lab_pin.sym} 470 3300 0 0 {name=l198 lab=VSS}
T {W 0.45u: ties the sides, 30% of stage} 510 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3300 0 0 {name=MPX2b L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3270 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 920 3330 0 0 {name=l200 lab=stage2_a}
C {lab_pin.sym} 880 3300 0 0 {name=l201 lab=stage2_b}
C {lab_pin.sym} 920 3300 0 0 {name=l202 lab=VDD}
T {W 0.9u: ties the sides, 30% of stage} 960 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3300 0 0 {name=MNX2b L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 3270 0 0 {name=l203 lab=stage2_a}
C {lab_pin.sym} 1370 3330 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 1330 3300 0 0 {name=l205 lab=stage2_b}
C {lab_pin.sym} 1370 3300 0 0 {name=l206 lab=VSS}
T {W 0.45u: ties the sides, 30% of stage} 1410 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3300 0 0 {name=MPX3a L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1820 3330 0 0 {name=l208 lab=stage3_b}
C {lab_pin.sym} 1780 3300 0 0 {name=l209 lab=stage3_a}
C {lab_pin.sym} 1820 3300 0 0 {name=l210 lab=VDD}
T {W 2.7u: ties the sides, 30% of stage} 1860 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3300 0 0 {name=MNX3a L=0.15 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 3270 0 0 {name=l211 lab=stage3_b}
C {lab_pin.sym} 2270 3330 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 2230 3300 0 0 {name=l213 lab=stage3_a}
C {lab_pin.sym} 2270 3300 0 0 {name=l214 lab=VSS}
T {W 1.35u: ties the sides, 30% of stage} 2310 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPX3b L=0.15 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l216 lab=stage3_a}
C {lab_pin.sym} -20 3600 0 0 {name=l217 lab=stage3_b}
C {lab_pin.sym} 20 3600 0 0 {name=l218 lab=VDD}
T {W 2.7u: ties the sides, 30% of stage} 60 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 3600 0 0 {name=MNX3b L=0.15 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 3570 0 0 {name=l219 lab=stage3_a}
C {lab_pin.sym} 470 3630 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 430 3600 0 0 {name=l221 lab=stage3_b}
C {lab_pin.sym} 470 3600 0 0 {name=l222 lab=VSS}
T {W 1.35u: ties the sides, 30% of stage} 510 3530 0 0 0.2 0.2 {}
