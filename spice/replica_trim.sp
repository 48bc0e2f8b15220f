.subckt replica_trim A Y TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* thermometer decode
x1 EITHER TRIM4 TRIM3 VDD VSS sg13g2_or2_1 $ static, minimum cell
x2 T1 TRIM5 EITHER VDD VSS sg13g2_or2_1 $ static, minimum cell
x3 T2 TRIM5 TRIM4 VDD VSS sg13g2_or2_1 $ static, minimum cell
x4 T3 TRIM4 TRIM3 TRIM5 VDD VSS sg13g2_a21o_1 $ static, minimum cell
x5 T4 TRIM5 VDD VSS sg13g2_buf_1 $ buffers TRIM5 like the other decoded lines
x6 T5 TRIM5 EITHER VDD VSS sg13g2_and2_1 $ static, minimum cell
x7 T6 TRIM5 TRIM4 VDD VSS sg13g2_and2_1 $ static, minimum cell
x8 T7 TRIM5 TRIM4 TRIM3 VDD VSS sg13g2_and3_1 $ static, minimum cell

* inverted lines for the pmos switches
x9 T1B T1 VDD VSS sg13g2_inv_1 $ static, minimum cell
x10 T2B T2 VDD VSS sg13g2_inv_1 $ static, minimum cell
x11 T3B T3 VDD VSS sg13g2_inv_1 $ static, minimum cell
x12 T4B T4 VDD VSS sg13g2_inv_1 $ static, minimum cell
x13 T5B T5 VDD VSS sg13g2_inv_1 $ static, minimum cell
x14 T6B T6 VDD VSS sg13g2_inv_1 $ static, minimum cell
x15 T7B T7 VDD VSS sg13g2_inv_1 $ static, minimum cell
x16 TRIM2B TRIM2 VDD VSS sg13g2_inv_1 $ static, minimum cell
x17 TRIM1B TRIM1 VDD VSS sg13g2_inv_1 $ static, minimum cell

* every segment puts two units and TRIM2 one unit on each of the four nodes, so a code step
* loads the stages alike and the steps at segment boundaries stay positive at 600 MHz

* stage 1
* A drives the first resistor directly to save an inverter, since the mux ahead of the
* trim has the same output gate in the real path and in the replica
XR1 A N1 VSS rppd w=0.5u l=7.5u $ 4 kohm, about 5 ps per 2 fF unit at ff
XC11 N1 B1T1 cap_cmim w=1.14u l=2.28u $ two units of segment T1, 4 fF
XS11 B1T1 T1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC12 N1 B1T2 cap_cmim w=1.14u l=2.28u $ two units of segment T2, 4 fF
XS12 B1T2 T2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC13 N1 B1T3 cap_cmim w=1.14u l=2.28u $ two units of segment T3, 4 fF
XS13 B1T3 T3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC14 N1 B1T4 cap_cmim w=1.14u l=2.28u $ two units of segment T4, 4 fF
XS14 B1T4 T4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC15 N1 B1T5 cap_cmim w=1.14u l=2.28u $ two units of segment T5, 4 fF
XS15 B1T5 T5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC16 N1 B1T6 cap_cmim w=1.14u l=2.28u $ two units of segment T6, 4 fF
XS16 B1T6 T6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC17 N1 B1T7 cap_cmim w=1.14u l=2.28u $ two units of segment T7, 4 fF
XS17 B1T7 T7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC12B N1 B1L2 cap_cmim w=1.14u l=1.14u $ one unit of TRIM2, minimum mim, 2.1 fF
XS12B B1L2 TRIM2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ 0.4 um a unit

* stage 2
* N2 and N4 rest high while the clock is held, so their off plates are switched to vdd.
* switched to vss, those plates rested at 0 V, the first falling edge after a reset pulled
* them below ground through the off switch, and the first rising output came 34 ps late at tt.
XM21 D2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ well below the series resistor, so the rppd sets most of the step
XM22 D2 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2:1 for near equal edges
XR2 D2 N2 VSS rppd w=0.5u l=7.5u $ same as stage 1
XC21 N2 B2T1 cap_cmim w=1.14u l=2.28u $ two units of segment T1, 4 fF
XS21 B2T1 T1B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC22 N2 B2T2 cap_cmim w=1.14u l=2.28u $ two units of segment T2, 4 fF
XS22 B2T2 T2B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC23 N2 B2T3 cap_cmim w=1.14u l=2.28u $ two units of segment T3, 4 fF
XS23 B2T3 T3B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC24 N2 B2T4 cap_cmim w=1.14u l=2.28u $ two units of segment T4, 4 fF
XS24 B2T4 T4B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC25 N2 B2T5 cap_cmim w=1.14u l=2.28u $ two units of segment T5, 4 fF
XS25 B2T5 T5B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC26 N2 B2T6 cap_cmim w=1.14u l=2.28u $ two units of segment T6, 4 fF
XS26 B2T6 T6B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC27 N2 B2T7 cap_cmim w=1.14u l=2.28u $ two units of segment T7, 4 fF
XS27 B2T7 T7B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC22B N2 B2L2 cap_cmim w=1.14u l=1.14u $ one unit of TRIM2, minimum mim, 2.1 fF
XS22B B2L2 TRIM2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC21B N2 B2L1 cap_cmim w=1.14u l=1.14u $ one unit of TRIM1, minimum mim, 2.1 fF
XS21B B2L1 TRIM1B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance

* stage 3
XM31 D3 N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ well below the series resistor
XM32 D3 N2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2:1 for near equal edges
XR3 D3 N3 VSS rppd w=0.5u l=7.5u $ same as stage 1
XC31 N3 B3T1 cap_cmim w=1.14u l=2.28u $ two units of segment T1, 4 fF
XS31 B3T1 T1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC32 N3 B3T2 cap_cmim w=1.14u l=2.28u $ two units of segment T2, 4 fF
XS32 B3T2 T2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC33 N3 B3T3 cap_cmim w=1.14u l=2.28u $ two units of segment T3, 4 fF
XS33 B3T3 T3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC34 N3 B3T4 cap_cmim w=1.14u l=2.28u $ two units of segment T4, 4 fF
XS34 B3T4 T4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC35 N3 B3T5 cap_cmim w=1.14u l=2.28u $ two units of segment T5, 4 fF
XS35 B3T5 T5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC36 N3 B3T6 cap_cmim w=1.14u l=2.28u $ two units of segment T6, 4 fF
XS36 B3T6 T6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC37 N3 B3T7 cap_cmim w=1.14u l=2.28u $ two units of segment T7, 4 fF
XS37 B3T7 T7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 0.4 um a unit keeps the off plate light
XC32B N3 B3L2 cap_cmim w=1.14u l=1.14u $ one unit of TRIM2, minimum mim, 2.1 fF
XS32B B3L2 TRIM2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ 0.4 um a unit
XC31B N3 B3L1 cap_cmim w=1.14u l=1.14u $ one unit of TRIM1, minimum mim, 2.1 fF
XS31B B3L1 TRIM1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ 0.4 um a unit
XC30B N3 B3L0 cap_cmim w=1.14u l=1.14u $ one unit of TRIM0, minimum mim, 2.1 fF
XS30B B3L0 TRIM0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ 0.4 um a unit

* stage 4
XM41 D4 N3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ well below the series resistor
XM42 D4 N3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2:1 for near equal edges
XR4 D4 N4 VSS rppd w=0.5u l=7.5u $ same as stage 1
XC41 N4 B4T1 cap_cmim w=1.14u l=2.28u $ two units of segment T1, 4 fF
XS41 B4T1 T1B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC42 N4 B4T2 cap_cmim w=1.14u l=2.28u $ two units of segment T2, 4 fF
XS42 B4T2 T2B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC43 N4 B4T3 cap_cmim w=1.14u l=2.28u $ two units of segment T3, 4 fF
XS43 B4T3 T3B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC44 N4 B4T4 cap_cmim w=1.14u l=2.28u $ two units of segment T4, 4 fF
XS44 B4T4 T4B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC45 N4 B4T5 cap_cmim w=1.14u l=2.28u $ two units of segment T5, 4 fF
XS45 B4T5 T5B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC46 N4 B4T6 cap_cmim w=1.14u l=2.28u $ two units of segment T6, 4 fF
XS46 B4T6 T6B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC47 N4 B4T7 cap_cmim w=1.14u l=2.28u $ two units of segment T7, 4 fF
XS47 B4T7 T7B VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance
XC42B N4 B4L2 cap_cmim w=1.14u l=1.14u $ one unit of TRIM2, minimum mim, 2.1 fF
XS42B B4L2 TRIM2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ pmos to vdd, twice the nmos width for a like on-resistance

* output
XM51 Y N4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same load on N4 as on the other nodes
XM52 Y N4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2:1 for near equal edges

.ends replica_trim
