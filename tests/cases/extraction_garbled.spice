* cell, extracted by Magic
.subckt cell A OUT VDD VSS
X0 OUT A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.2u pre_layout=0
X1 OUT A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.2u pre_layout=0
Cw0 A OUT 1e-16 x
.ends cell
