v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=rst}
C {opin.sym} -300 -120 0 0 {name=p5 lab=fcnt}
C {opin.sym} -300 -100 0 0 {name=p6 lab=out}
T {divide by 2, reset holds half_b high} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=half_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 2u: two in series set x high} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=xA}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=inA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {W 2u: two in series set x high} 410 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=xA}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=half_b}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {W 1u: pulls x low} 770 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPA3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=preA}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
T {W 3u: precharges y in half a clock} 1130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPA4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 lab=yA}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 lab=preA}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VDD}
T {W 3u: blocks the precharge in reset} 1490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNA3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=yA}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=xA}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=evA}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {W 2u: evaluates xA at the rising edge} 1850 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=evA}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {W 2u: series with MNA3} 50 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MNA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=yA}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=VSS}
T {W 0.42u: minimum, only holds y low in reset} 410 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MPA5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=half_b}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=yA}
C {lab_pin.sym} 740 190 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=VDD}
T {W 2u: pulls qb high once y falls} 770 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MNA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l37 lab=half_b}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1100 250 0 0 {name=l39 lab=outA}
C {lab_pin.sym} 1100 220 0 0 {name=l40 lab=VSS}
T {W 2u: two in series pull qb down} 1130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MNA7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l41 lab=outA}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=yA}
C {lab_pin.sym} 1460 250 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1460 220 0 0 {name=l44 lab=VSS}
T {W 2u: two in series pull qb down} 1490 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l45 lab=fcnt}
C {lab_pin.sym} 1780 220 0 0 {name=l46 lab=half_b}
C {lab_pin.sym} 1820 190 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 220 0 0 {name=l48 lab=VDD}
T {W 3u: drives the counter input} 1850 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=fcnt}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=half_b}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=VSS}
T {W 1.5u: drives the counter input} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=clk3}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=half_b}
C {lab_pin.sym} 380 410 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=VDD}
T {W 2u: own clock for the divide by 3, 8 fF} 410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l57 lab=clk3}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=half_b}
C {lab_pin.sym} 740 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=VSS}
T {W 1u: own clock for the divide by 3, 8 fF} 770 390 0 0 0.2 0.2 {}
T {divide by 3, d1 = not q1 and not q2, d2 = q1, reset clears both} -40 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 lab=inB}
C {lab_pin.sym} -20 660 0 0 {name=l62 lab=q1_b}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=l64 lab=VDD}
T {W 1u: NAND pull-up} 50 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=MPB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 0 {name=l65 lab=inB}
C {lab_pin.sym} 340 660 0 0 {name=l66 lab=q2_b}
C {lab_pin.sym} 380 630 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 380 660 0 0 {name=l68 lab=VDD}
T {W 1u: NAND pull-up} 410 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l69 lab=xB}
C {lab_pin.sym} 700 660 0 0 {name=l70 lab=clk3}
C {lab_pin.sym} 740 630 0 0 {name=l71 lab=inB}
C {lab_pin.sym} 740 660 0 0 {name=l72 lab=VDD}
T {W 1u: blocks stage 1 while clock is high} 770 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l73 lab=xB}
C {lab_pin.sym} 1060 660 0 0 {name=l74 lab=q1_b}
C {lab_pin.sym} 1100 690 0 0 {name=l75 lab=midB}
C {lab_pin.sym} 1100 660 0 0 {name=l76 lab=VSS}
T {W 1u: NAND, two in series} 1130 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MNB8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l77 lab=midB}
C {lab_pin.sym} 1420 660 0 0 {name=l78 lab=q2_b}
C {lab_pin.sym} 1460 690 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1460 660 0 0 {name=l80 lab=VSS}
T {W 1u: NAND, two in series} 1490 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MPB3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l81 lab=preB}
C {lab_pin.sym} 1780 660 0 0 {name=l82 lab=clk3}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1820 660 0 0 {name=l84 lab=VDD}
T {W 1.5u: precharges y in half a clock} 1850 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPB4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l85 lab=yB}
C {lab_pin.sym} -20 880 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 20 850 0 0 {name=l87 lab=preB}
C {lab_pin.sym} 20 880 0 0 {name=l88 lab=VDD}
T {W 1.5u: blocks the precharge in reset} 50 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MNB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l89 lab=yB}
C {lab_pin.sym} 340 880 0 0 {name=l90 lab=xB}
C {lab_pin.sym} 380 910 0 0 {name=l91 lab=evB}
C {lab_pin.sym} 380 880 0 0 {name=l92 lab=VSS}
T {W 1u: evaluates xB at the rising edge} 410 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MNB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l93 lab=evB}
C {lab_pin.sym} 700 880 0 0 {name=l94 lab=clk3}
C {lab_pin.sym} 740 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 740 880 0 0 {name=l96 lab=VSS}
T {W 1u: series with MNB3} 770 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=MNB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l97 lab=yB}
C {lab_pin.sym} 1060 880 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 1100 910 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1100 880 0 0 {name=l100 lab=VSS}
T {W 0.42u: minimum, only holds y low in reset} 1130 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=MPB5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l101 lab=q1_b}
C {lab_pin.sym} 1420 880 0 0 {name=l102 lab=yB}
C {lab_pin.sym} 1460 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1460 880 0 0 {name=l104 lab=VDD}
T {W 1u: pulls qb high once y falls} 1490 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MNB6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l105 lab=q1_b}
C {lab_pin.sym} 1780 880 0 0 {name=l106 lab=clk3}
C {lab_pin.sym} 1820 910 0 0 {name=l107 lab=outB}
C {lab_pin.sym} 1820 880 0 0 {name=l108 lab=VSS}
T {W 1u: two in series pull qb down} 1850 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNB7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l109 lab=outB}
C {lab_pin.sym} -20 1100 0 0 {name=l110 lab=yB}
C {lab_pin.sym} 20 1130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l112 lab=VSS}
T {W 1u: two in series pull qb down} 50 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1130 0 0 {name=l113 lab=inC}
C {lab_pin.sym} 340 1100 0 0 {name=l114 lab=out}
C {lab_pin.sym} 380 1070 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l116 lab=VDD}
T {W 1u: two in series set x high} 410 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l117 lab=xC}
C {lab_pin.sym} 700 1100 0 0 {name=l118 lab=clk3}
C {lab_pin.sym} 740 1070 0 0 {name=l119 lab=inC}
C {lab_pin.sym} 740 1100 0 0 {name=l120 lab=VDD}
T {W 1u: two in series set x high} 770 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=MNC1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l121 lab=xC}
C {lab_pin.sym} 1060 1100 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1100 1130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1100 1100 0 0 {name=l124 lab=VSS}
T {W 0.5u: pulls x low} 1130 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=MPC3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1130 0 0 {name=l125 lab=preC}
C {lab_pin.sym} 1420 1100 0 0 {name=l126 lab=clk3}
C {lab_pin.sym} 1460 1070 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1460 1100 0 0 {name=l128 lab=VDD}
T {W 1.5u: precharges y in half a clock} 1490 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MPC4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l129 lab=yC}
C {lab_pin.sym} 1780 1100 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 1820 1070 0 0 {name=l131 lab=preC}
C {lab_pin.sym} 1820 1100 0 0 {name=l132 lab=VDD}
T {W 1.5u: blocks the precharge in reset} 1850 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNC3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l133 lab=yC}
C {lab_pin.sym} -20 1320 0 0 {name=l134 lab=xC}
C {lab_pin.sym} 20 1350 0 0 {name=l135 lab=evC}
C {lab_pin.sym} 20 1320 0 0 {name=l136 lab=VSS}
T {W 1u: evaluates xC at the rising edge} 50 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=MNC4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l137 lab=evC}
C {lab_pin.sym} 340 1320 0 0 {name=l138 lab=clk3}
C {lab_pin.sym} 380 1350 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 380 1320 0 0 {name=l140 lab=VSS}
T {W 1u: series with MNC3} 410 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=MNC5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l141 lab=yC}
C {lab_pin.sym} 700 1320 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 740 1350 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 740 1320 0 0 {name=l144 lab=VSS}
T {W 0.42u: minimum, only holds y low in reset} 770 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=MPC5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1350 0 0 {name=l145 lab=q2_b}
C {lab_pin.sym} 1060 1320 0 0 {name=l146 lab=yC}
C {lab_pin.sym} 1100 1290 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1100 1320 0 0 {name=l148 lab=VDD}
T {W 1u: pulls qb high once y falls} 1130 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=MNC6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 0 {name=l149 lab=q2_b}
C {lab_pin.sym} 1420 1320 0 0 {name=l150 lab=clk3}
C {lab_pin.sym} 1460 1350 0 0 {name=l151 lab=outC}
C {lab_pin.sym} 1460 1320 0 0 {name=l152 lab=VSS}
T {W 1u: two in series pull qb down} 1490 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MNC7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l153 lab=outC}
C {lab_pin.sym} 1780 1320 0 0 {name=l154 lab=yC}
C {lab_pin.sym} 1820 1350 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 1320 0 0 {name=l156 lab=VSS}
T {W 1u: two in series pull qb down} 1850 1270 0 0 0.2 0.2 {}
T {output q1, a third high} -40 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l157 lab=out}
C {lab_pin.sym} -20 1540 0 0 {name=l158 lab=q1_b}
C {lab_pin.sym} 20 1510 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 20 1540 0 0 {name=l160 lab=VDD}
T {W 3u: drives the PFD input, 10 fF} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=l161 lab=out}
C {lab_pin.sym} 340 1540 0 0 {name=l162 lab=q1_b}
C {lab_pin.sym} 380 1570 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 380 1540 0 0 {name=l164 lab=VSS}
T {W 1.5u: drives the PFD input, 10 fF} 410 1490 0 0 0.2 0.2 {}
T {wire loads} -40 1650 0 0 0.3 0.3 {}
C {capa.sym} 0 1760 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1730 0 0 {name=l165 lab=clk}
C {lab_pin.sym} 0 1790 0 0 {name=l166 lab=VSS}
T {wire load} 30 1750 0 0 0.2 0.2 {}
C {capa.sym} 360 1760 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1730 0 0 {name=l167 lab=xA}
C {lab_pin.sym} 360 1790 0 0 {name=l168 lab=VSS}
T {wire load} 390 1750 0 0 0.2 0.2 {}
C {capa.sym} 720 1760 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1730 0 0 {name=l169 lab=yA}
C {lab_pin.sym} 720 1790 0 0 {name=l170 lab=VSS}
T {wire load} 750 1750 0 0 0.2 0.2 {}
C {capa.sym} 1080 1760 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 1730 0 0 {name=l171 lab=half_b}
C {lab_pin.sym} 1080 1790 0 0 {name=l172 lab=VSS}
T {wire load} 1110 1750 0 0 0.2 0.2 {}
C {capa.sym} 1440 1760 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1730 0 0 {name=l173 lab=clk3}
C {lab_pin.sym} 1440 1790 0 0 {name=l174 lab=VSS}
T {wire load} 1470 1750 0 0 0.2 0.2 {}
C {capa.sym} 1800 1760 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1730 0 0 {name=l175 lab=xB}
C {lab_pin.sym} 1800 1790 0 0 {name=l176 lab=VSS}
T {wire load} 1830 1750 0 0 0.2 0.2 {}
C {capa.sym} 0 1980 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1950 0 0 {name=l177 lab=yB}
C {lab_pin.sym} 0 2010 0 0 {name=l178 lab=VSS}
T {wire load} 30 1970 0 0 0.2 0.2 {}
C {capa.sym} 360 1980 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1950 0 0 {name=l179 lab=q1_b}
C {lab_pin.sym} 360 2010 0 0 {name=l180 lab=VSS}
T {wire load} 390 1970 0 0 0.2 0.2 {}
C {capa.sym} 720 1980 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1950 0 0 {name=l181 lab=xC}
C {lab_pin.sym} 720 2010 0 0 {name=l182 lab=VSS}
T {wire load} 750 1970 0 0 0.2 0.2 {}
C {capa.sym} 1080 1980 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 1950 0 0 {name=l183 lab=yC}
C {lab_pin.sym} 1080 2010 0 0 {name=l184 lab=VSS}
T {wire load} 1110 1970 0 0 0.2 0.2 {}
C {capa.sym} 1440 1980 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 1950 0 0 {name=l185 lab=q2_b}
C {lab_pin.sym} 1440 2010 0 0 {name=l186 lab=VSS}
T {wire load} 1470 1970 0 0 0.2 0.2 {}
C {capa.sym} 1800 1980 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1950 0 0 {name=l187 lab=fcnt}
C {lab_pin.sym} 1800 2010 0 0 {name=l188 lab=VSS}
T {wire load} 1830 1970 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 0 {name=l189 lab=out}
C {lab_pin.sym} 0 2230 0 0 {name=l190 lab=VSS}
T {wire load} 30 2190 0 0 0.2 0.2 {}
