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
C {opin.sym} -300 -120 0 0 {name=p5 lab=out}
T {toggle flip-flop, reset holds qb high} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 2u: two in series set x high} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=inA}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {W 2u: two in series set x high} 410 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=qb}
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
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=evA}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {W 2u: evaluates x at the rising edge} 1850 -50 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=yA}
C {lab_pin.sym} 740 190 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=VDD}
T {W 2u: pulls qb high once y falls} 770 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MNA6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l37 lab=qb}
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
T {output} -40 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=out}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 20 410 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=VDD}
T {W 3u: drives the next clock input, 15 fF} 50 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l49 lab=out}
C {lab_pin.sym} 340 440 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 380 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 380 440 0 0 {name=l52 lab=VSS}
T {W 1.5u: drives the next clock input, 15 fF} 410 390 0 0 0.2 0.2 {}
T {wire loads} -40 550 0 0 0.3 0.3 {}
C {capa.sym} 0 660 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 0 690 0 0 {name=l54 lab=VSS}
T {wire load} 30 650 0 0 0.2 0.2 {}
C {capa.sym} 360 660 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 630 0 0 {name=l55 lab=x}
C {lab_pin.sym} 360 690 0 0 {name=l56 lab=VSS}
T {wire load} 390 650 0 0 0.2 0.2 {}
C {capa.sym} 720 660 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 630 0 0 {name=l57 lab=yA}
C {lab_pin.sym} 720 690 0 0 {name=l58 lab=VSS}
T {wire load} 750 650 0 0 0.2 0.2 {}
C {capa.sym} 1080 660 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 630 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1080 690 0 0 {name=l60 lab=VSS}
T {wire load} 1110 650 0 0 0.2 0.2 {}
C {capa.sym} 1440 660 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 630 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1440 690 0 0 {name=l62 lab=VSS}
T {wire load} 1470 650 0 0 0.2 0.2 {}
