.subckt clock_gate A B SEL Y VDD VSS

* select decode
XM1 SELB SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static, small
XM2 SELB SEL VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ balanced static inverter
XM3 SELT SELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the SELB inverter
XM4 SELT SELB VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ same as the SELB inverter

* path A, on while SEL is low
* the enable device sits at the bottom of the stack so that the data device switches next to
* NA into a node that is already discharged
XM5 NA A ASTACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 4 um of input per mux, the clock sees three muxes
XM6 ASTACK SELB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ matches the data device
XM7 NA A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ same width as each stacked device
XM8 NA SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ holds NA high while deselected

* path B, on while SEL is high
XM9 NB B BSTACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM10 BSTACK SELT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM11 NB B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ copy of path A
XM12 NB SELT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ copy of path A

* output nand
* the pull-down is split into two stacks of opposite order, so NA and NB each see one top and
* one bottom device and both selections have the same delay
XM13 Y NA YSTACKA VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ half stack, NA on top
XM14 YSTACKA NB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ half stack, NB below
XM15 Y NB YSTACKB VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ half stack, NB on top
XM16 YSTACKB NA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ half stack, NA below
XM17 Y NA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ matches the 2 um pull-down into the trim resistor
XM18 Y NB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ copy for path B
.ends clock_gate
