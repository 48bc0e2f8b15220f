.subckt charge_pump UP1 DN1 UP2 DN2 VBP VBN VDD VSS

* floor reference
* A fixed current is added to the VBN copies, so DN still pulls VBP down when
* VBN is stale or VBP sits above the line's stall. It gives 17 to 18 uA out of
* each leg at tt with VBN at 0.2 V and carries most of the pump current at the top
* of the window.
XR1 VDD FLOOR VSS rppd w=0.5u l=100u $ about 51 kohm, about 17 uA in the floor diode
XM30 FLOOR FLOOR VSS VSS sg13_lv_nmos w=16u l=2u ng=8 $ floor diode, long for matching with XM31 and XM32
XM31 PGATE FLOOR VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ an eighth of the floor diode into the up reference
XM32 PCAS FLOOR VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ half of XM31, as XM5 is half of XM1, wide enough for matching

* tail bias filter
* VBN carries the cells' tail kicks at twice the clock rate. Copied into the
* pump they unbalanced UP and DN during the reset pulse and left about 9 ps of
* offset in the closed loop at tt, so the references see VBN through a 26 ns pole.
XR2 VBN QUIET VSS rppd w=0.5u l=50u $ about 26 kohm, carries only gate current, so no dc drop
XC1 QUIET VSS cap_cmim w=26u l=26u $ 1 pF, with XR2 a 26 ns pole, fifteen periods at 533 MHz and short against the loop's settling

* up reference
* VBN sees only the two whole-finger copies of the cell tail below, so the
* switch kicks of the output legs never reach the line.
XM1 PGATE QUIET VSS VSS sg13_lv_nmos w=12u l=0.4u ng=2 $ two fingers of the cell tail, Icell/4
XM2 PMID PGATE VDD VDD sg13_lv_pmos w=16u l=0.8u ng=4 $ one unit of the up mirror, long and wide for matching
XM3 PSWITCH VSS PMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ on copy of one up switch unit
XM4 PGATE PCAS PSWITCH VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ one unit of the up cascode

* up cascode bias
* The weak diodes must leave the mirrors out of triode at the ceiling. With a
* few tens of mV there, a few mV of mismatch in XM1, XM5 or a cascode copy
* moved the static error by several picoseconds.
XM5 PCAS QUIET VSS VSS sg13_lv_nmos w=6u l=0.4u ng=1 $ one finger of the cell tail, Icell/8
XM6 PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=1.2u ng=1 $ weak and long, leaves 0.12 to 0.18 V across mirror and switch

* down reference
XM7 NMID_COPY PGATE VDD VDD sg13_lv_pmos w=16u l=0.8u ng=4 $ copy of the up reference
XM8 NSWITCH_COPY VSS NMID_COPY VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the up reference
XM9 NGATE PCAS NSWITCH_COPY VDD sg13_lv_pmos w=1u l=0.25u ng=1 $ copy of the up reference
XM10 NGATE NCAS NSWITCH VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 $ one unit of the down cascode
XM11 NSWITCH VDD NMID VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ on copy of one down switch unit
XM12 NMID NGATE VSS VSS sg13_lv_nmos w=6u l=0.8u ng=2 $ one unit of the down mirror, long and wide for matching

* down cascode bias
XM13 NCAS PGATE VDD VDD sg13_lv_pmos w=8u l=0.8u ng=2 $ half the up reference, Icell/8
XM14 NCAS NCAS VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 $ weak and long, leaves 0.12 to 0.26 V across mirror and switch

* switch drive
* Each mirror always carries its current, into VBP during a pulse and into a
* dump leg otherwise. The dump switch must open after the output switch
* closes, because a mirror drain left floating for an inverter delay is
* refilled from VBP. UP gets this order from x3, DN from x4.
x1 UP_N UP1 UP2 VDD VSS sg13g2_nor2_1 $ drives the 8 um up switch
x2 DN_N DN1 DN2 VDD VSS sg13g2_nor2_2 $ fast rise ends the down pulse early, trims the up/down balance
XM21 DN_ON DN_N VDD VDD sg13_lv_pmos w=1.18u l=0.13u ng=1 $ sets when the down pulse starts, centres the static error with the core's clock edges
XM22 DN_ON DN_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ as in inv_1
x3 UP_OFF UP_N VDD VSS sg13g2_inv_1 $ up dump opens one gate after the up switch closes
x4 DN_OFF DN_ON VDD VSS sg13g2_inv_1 $ down dump opens one gate after the down switch closes

* Icp over Icell is about 0.65 at VBP0, where the output cascodes run out of
* headroom, about 1.1 in the middle of the window, and about 1.4 at the ceiling,
* where the floor adds most. UP over DN is 1.04, 1.09 and 1.01 at VBP0 (tt, ss,
* ff), within 3 % in the middle of the window, and 0.97 to 0.99 at the ceiling.
* The pump draws about 3 Icell plus the floor in the middle of the window.

* up output, 4 units
XM15 UP_MID PGATE VDD VDD sg13_lv_pmos w=64u l=0.8u ng=16 $ 4 units on a two-finger reference
XM16 UP_SWITCH UP_N UP_MID VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ 4 units, under 40 mV drop at the lock current
XM17 VBP PCAS UP_SWITCH VDD sg13_lv_pmos w=4u l=0.25u ng=4 $ 4 units, narrow for a small source node

* up dump
XM23 UP_DUMP UP_OFF UP_MID VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ same as XM16
XM24 VSS PCAS UP_DUMP VDD sg13_lv_pmos w=4u l=0.25u ng=4 $ same as XM17, holds the mirror drain where XM17 does

* down output, 4 units
XM18 VBP NCAS DN_SWITCH VSS sg13_lv_nmos w=2u l=0.25u ng=4 $ 4 units, narrow for a small source node
XM19 DN_SWITCH DN_ON DN_MID VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ 4 units, under 40 mV drop at the lock current
XM20 DN_MID NGATE VSS VSS sg13_lv_nmos w=22.8u l=0.8u ng=8 $ 4 units less 5 %, balances up and down to 5 % between 0.5 and 0.65 V

* down dump
XM25 DN_DUMP DN_OFF DN_MID VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ same as XM19
XM26 VDD NCAS DN_DUMP VSS sg13_lv_nmos w=2u l=0.25u ng=4 $ same as XM18, holds the mirror drain where XM18 does
.ends charge_pump
