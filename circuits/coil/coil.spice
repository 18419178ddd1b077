* Tank coil, 2 nH differential (1 nH a side), Q 10 at 2.4 GHz, centre tap at VSS
.subckt coil tank_p tank_n VSS

* winding: 1.51 Ohm is 2 pi 2.4 GHz 1 nH / 10
L1 tank_p mid_p 1n
R1 mid_p VSS 1.51
L2 tank_n mid_n 1n
R2 mid_n VSS 1.51

* oxide and substrate at each end
C1 tank_p sub_p 40f
R3 sub_p VSS 400
C2 tank_n sub_n 40f
R4 sub_n VSS 400

.ends coil
