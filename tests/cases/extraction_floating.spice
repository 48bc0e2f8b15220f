* cell, extracted by Magic
.subckt cell A OUT VDD VSS
X0 OUT A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.2u pre_layout=0
X1 OUT A VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.2u pre_layout=0
X2 OUT VDD VSS rppd l=10u w=0.5u b=0
Cw0 A OUT 1e-16
Cw1 OUT net_3_0_4_0 8e-16
Cw2 VSS net_3_0_4_0 2e-16
Rfloat0 net_3_0_4_0 0 1e15
.ends cell
