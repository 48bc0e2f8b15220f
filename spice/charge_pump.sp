.subckt charge_pump UP1 DN1 UP2 DN2 VBP VBN VDD VSS

* up reference
* VBN sees only the two whole-finger copies of the cell tail below, so the
* switch kicks of the output legs never reach the line.
XM1 PGATE VBN VSS VSS sg13_lv_nmos w=12u l=0.4u ng=2 $ two fingers of the cell tail, Icell/4
XM2 PMID PGATE VDD VDD sg13_lv_pmos w=8u l=0.4u ng=2 $ one unit of the up mirror
XM3 PSWITCH VSS PMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ on copy of one up switch unit
XM4 PGATE PCAS PSWITCH VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ one unit of the up cascode

* up cascode bias
XM5 PCAS VBN VSS VSS sg13_lv_nmos w=6u l=0.4u ng=1 $ one finger of the cell tail, Icell/8
XM6 PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=0.6u ng=1 $ weak diode leaves 0.1 to 0.2 V across mirror and switch

* down reference
XM7 NMID_COPY PGATE VDD VDD sg13_lv_pmos w=8u l=0.4u ng=2 $ copy of the up reference
XM8 NSWITCH_COPY VSS NMID_COPY VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the up reference
XM9 NGATE PCAS NSWITCH_COPY VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ copy of the up reference
XM10 NGATE NCAS NSWITCH VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 $ one unit of the down cascode
XM11 NSWITCH VDD NMID VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ on copy of one down switch unit
XM12 NMID NGATE VSS VSS sg13_lv_nmos w=3u l=0.4u ng=1 $ one unit of the down mirror

* down cascode bias
XM13 NCAS PGATE VDD VDD sg13_lv_pmos w=4u l=0.4u ng=1 $ half the up reference, Icell/8
XM14 NCAS NCAS VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ weak diode leaves 0.1 to 0.2 V across mirror and switch

* switch drive
x1 UP_N UP1 UP2 VDD VSS sg13g2_nor2_1 $ drives the 8 um up switch
x2 DN_N DN1 DN2 VDD VSS sg13g2_nor2_2 $ fast rise ends the down pulse early, trims the up/down balance
XM21 DN_ON DN_N VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ slow rise starts the down pulse late, trims the up/down balance
XM22 DN_ON DN_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ as in inv_1

* The switches sit between mirror and cascode, so the mirror gates are never
* switched. The cascodes are kept narrow because the charge left on their
* source nodes after each pulse sets most of the static error at low current.

* up output, 4 units
XM15 UP_MID PGATE VDD VDD sg13_lv_pmos w=32u l=0.4u ng=8 $ 4 units on a two-finger reference, Icp about 1.15 Icell
XM16 UP_SWITCH UP_N UP_MID VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ 4 units, under 40 mV drop at the lock current
XM17 VBP PCAS UP_SWITCH VDD sg13_lv_pmos w=4u l=0.25u ng=4 $ 4 units, small source node

* down output, 4 units
XM18 VBP NCAS DN_SWITCH VSS sg13_lv_nmos w=2u l=0.25u ng=4 $ 4 units, small source node
XM19 DN_SWITCH DN_ON DN_MID VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ 4 units, under 40 mV drop at the lock current
XM20 DN_MID NGATE VSS VSS sg13_lv_nmos w=12u l=0.4u ng=4 $ 4 units on a two-finger reference, Icp about 1.15 Icell
.ends charge_pump
