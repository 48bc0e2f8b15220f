.subckt replica_bias VBP VBN VDD VSS

* replica half cell
XM1 REPLICA REPLICA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ copy of the cell diode load
XM2 REPLICA VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ copy of the cell control load
XM3 REPLICA VDD SOURCE VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ copy of a pair device held on
XM4 SOURCE VBN VSS VSS sg13_lv_nmos w=48u l=0.4u ng=8 $ copy of the cell tail

* error amplifier
* The pmos pair keeps gain for inputs down to 0.3 V, but VBN cannot rise above
* VBP plus one source-gate drop. This ceiling, not the tail, is what stops the
* replica from tracking below about 0.35 V.
XM5 AMPTAIL VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ gate on VBP so the amplifier current follows the cells, no start-up state
XM6 VBN VBP AMPTAIL VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ narrow pair lifts the VBN ceiling
XM7 MIRROR REPLICA AMPTAIL VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ narrow pair lifts the VBN ceiling
XM8 MIRROR MIRROR VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ long mirror for gain
XM9 VBN MIRROR VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ long mirror for gain
.ends replica_bias
