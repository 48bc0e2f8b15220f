* cell, extracted by Magic
.subckt cell A B OUT BIAS VDD VSS
X0 OUT A TAIL VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.2u pre_layout=0
X1 TAIL A OUT VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1u w=2u l=0.2u pre_layout=0
X2 OUT A TAIL VSS sg13_lv_nmos ad=0.8p pd=5u as=0.6p ps=4u w=4u l=0.2u ng=2
+ pre_layout=0
X11 TAIL A OUT VSS sg13_lv_nmos ad=1p pd=6u as=0.2p ps=1.5u l=0.2u w=4u ng=2 pre_layout=0
X12 OUT A TAIL VSS sg13_lv_nmos ad=0.8p pd=5u as=0.6p ps=4u w=4u l=0.2u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=9u as=0 ps=0 w=2u l=0.2u pre_layout=0
X4 TAIL TAIL TAIL VSS sg13_lv_nmos ad=1p pd=5u as=0 ps=0 w=1u l=0.2u pre_layout=0
X5 TAIL TAIL TAIL VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0 ps=0 w=1u l=0.2u pre_layout=0
X6 TAIL BIAS VSS VSS sg13_lv_nmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=3u l=0.5u pre_layout=0
X7 VDD B OUT VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X8 VDD B OUT VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.26u pre_layout=0
X9 R1 OUT VSS rppd l=10u w=0.5u b=0
X10 BIAS VSS cap_cmim w=5u l=5u
Cw0 A B 1e-16
Cw1 A OUT 1e-16
Cw2 OUT A 2e-16
Cw3 OUT VSS 1e-15
Cw4 VSS net_5_0_2_0 2e-15
Cw5 OUT net_5_0_2_0 4e-16
Cw6 R1 net_5_0_2_0 2e-16
Cw7 R1 VDD 3e-17
Rfloat0 net_5_0_2_0 0 1e15
.ends cell
