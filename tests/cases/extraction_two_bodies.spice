* pair, extracted by Magic
.subckt pair TOP BOTTOM VDD VSS
X0 MID TOP VSS rppd l=20u w=0.5u b=0
X1 MID BOTTOM VSS rppd l=20u w=0.5u b=0
Cw0 TOP VSS 1e-15
Cw1 VSS net_1_0_3_0 5e-15
Cw2 VSS net_2_0_1_0 4e-15
Cw3 TOP net_1_0_3_0 6e-16
Cw4 BOTTOM net_2_0_1_0 3e-16
Cw5 MID net_1_0_3_0 5e-17
Cw6 MID net_2_0_1_0 5e-17
Cw7 net_1_0_3_0 net_2_0_1_0 1.2e-16
Cw8 VDD net_2_0_1_0 1e-16
Rfloat0 net_1_0_3_0 0 1e15
Rfloat1 net_2_0_1_0 0 1e15
.ends pair
