.subckt charge_pump UP1 DN1 UP2 DN2 VBP VBN VDD VSS

* reference from the line tail
* The reference gate is the only load on VBN. The output mirrors hang on
* internal gates, so switching kicks never reach the line's tail bias.
XM1 PGATE VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ one finger of the cell tail, Icell/2
XM2 PMID PGATE VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ 1/16 of the up mirror
XM3 PSWITCH VSS PMID VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ on dummy of the up switch, 1/16
XM4 PGATE PCAS PSWITCH VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ 1/16 of the up cascode

* up cascode bias
XM5 PCAS VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ half a finger of the cell tail, Icell/4
XM6 PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ weak diode leaves about 0.15 V across the mirror

* down reference
XM7 NMID_COPY PGATE VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ copy of the up reference
XM8 NSWITCH_COPY VSS NMID_COPY VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ copy of the up reference
XM9 NGATE PCAS NSWITCH_COPY VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ copy of the up reference
XM10 NGATE NCAS NSWITCH VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 $ 1/16 of the down cascode
XM11 NSWITCH VDD NMID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ on dummy of the down switch, 1/16
XM12 NMID NGATE VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ 1/16 of the down mirror

* down cascode bias
XM13 NCAS PGATE VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ half the up reference, Icell/4
XM14 NCAS NCAS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ weak diode leaves about 0.15 V across the mirror

* bias decoupling
XC1 PGATE VDD cap_cmim w=18u l=18u $ 0.5 pF holds the gate through each pulse
XC2 PCAS VDD cap_cmim w=18u l=18u $ 0.5 pF against cascode source kicks
XC3 NGATE VSS cap_cmim w=18u l=18u $ 0.5 pF holds the gate through each pulse
XC4 NCAS VSS cap_cmim w=18u l=18u $ 0.5 pF against cascode source kicks

* switch drive
x1 UP_N UP1 UP2 VDD VSS sg13g2_nor2_2 $ drives the 16 um up switch
x2 DN_N DN1 DN2 VDD VSS sg13g2_nor2_1 $ light load, the inverter drives the switch
x3 DN_ON DN_N VDD VSS sg13g2_inv_2 $ drives the 8 um down switch

* The switches sit between mirror and cascode. The mirror source stays on the
* rail and only the small cascode source discharges into VBP after each pulse.

* up output, 16 x reference
XM15 UP_MID PGATE VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 $ 16 x reference, Icp = 8 Icell
XM16 UP_SWITCH UP_N UP_MID VDD sg13_lv_pmos w=16u l=0.13u ng=16 $ about 30 mV drop at full current
XM17 VBP PCAS UP_SWITCH VDD sg13_lv_pmos w=16u l=0.25u ng=16 $ short cascode keeps its source node small, l=0.25u for output resistance

* down output, 16 x reference
XM18 VBP NCAS DN_SWITCH VSS sg13_lv_nmos w=8u l=0.25u ng=16 $ short cascode keeps its source node small, l=0.25u for output resistance
XM19 DN_SWITCH DN_ON DN_MID VSS sg13_lv_nmos w=8u l=0.13u ng=16 $ about 30 mV drop at full current
XM20 DN_MID NGATE VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16 $ 16 x reference, Icp = 8 Icell
.ends charge_pump
