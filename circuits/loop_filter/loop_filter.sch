v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1580 0 0 {name=p1 lab=vtune}
C {iopin.sym} -400 -1560 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=33.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vtune}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {8 kOhm: 23.8 squares of 325 Ohm plus the heads; W 1.41 for matching} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=26 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=vz}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=VSS}
T {47 pF: 26 units of 30 x 30 at 1.82 pF, zero near 0.42 MHz} 220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C2 model=cap_mim_m3_1 W=10.95 L=10.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=vtune}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
T {0.25 pF: the varactors add 2.4 to 3.2 pF on vtune, which sets the pole} 480 50 0 0 0.15 0.15 {}
