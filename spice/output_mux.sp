.subckt output_mux A B SEL Y VDD VSS

* select decode
* both enable polarities come from equal local inverters, so either selection holds its
* enable gates against the coupling from MID with the same devices and the paths stay matched
XM1 SELB SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ holds enable gates against MID coupling
XM2 SELB SEL VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ balanced static inverter
XM13 SELT SELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the SELB inverter
XM14 SELT SELB VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ same as the SELB inverter

* path A, on while SEL is low
* the enable devices sit next to MID so that the idle input only couples into an isolated stack node
XM3 ANS A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ two high stack, drives like a 1 um inverter
XM4 MID SELB ANS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ matches the data device
XM5 APS A VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 $ 2.3 ratio, rise and fall within 1 ps at tt
XM6 MID SELT APS VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 $ matches the data device

* path B, on while SEL is high
XM7 BNS B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM8 MID SELT BNS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM9 BPS B VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 $ copy of path A
XM10 MID SELB BPS VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 $ copy of path A

* output inverter
XM11 Y MID VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ fanout about 3 into the driver input and wire
XM12 Y MID VDD VDD sg13_lv_pmos w=4.6u l=0.13u ng=2 $ same ratio as the stacks
.ends output_mux
