.subckt replica_bias VBP VBN VDD VSS

* replica half cell at half scale
* Keep it at half scale or more. At a quarter the amplifier inputs dominate the replica node,
* and the line's low level took 18 ns to settle at ss after a 50 mV step of VBP (11 ns at half).
XM1 REPLICA REPLICA VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ half of the cell diode load, same finger
XM2 REPLICA VBP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ half of the cell control load, same finger
XM3 REPLICA VDD SOURCE VSS sg13_lv_nmos w=5u l=0.3u ng=1 $ half of a pair device held on, same finger
XM4 SOURCE VBN VSS VSS sg13_lv_nmos w=24u l=0.4u ng=4 $ half of the cell tail, same finger

* amplifier current reference
* A resistor-fed diode has no zero-current state, so the reference starts with the supply
* and the amplifiers keep their current whatever VBP does.
XR1 VDD NREF VSS rppd w=0.5u l=110u $ about 57 kohm, 12 uA at tt
XM10 NREF NREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ long diode, low mismatch in the tail currents
XM11 PREF NREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 12 uA into the pmos reference
XM12 PREF PREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 $ long diode, low mismatch in the tail currents

* low-input amplifier, pmos pair
XM13 PTAIL PREF VDD VDD sg13_lv_pmos w=24u l=1u ng=6 $ 70 uA tail
XM14 PLEFT VBP PTAIL VDD sg13_lv_pmos w=8u l=0.25u ng=2 $ wide pair keeps gain near the load threshold at the window top
XM15 PRIGHT REPLICA PTAIL VDD sg13_lv_pmos w=8u l=0.25u ng=2 $ wide pair keeps gain near the load threshold at the window top
XM16 PLEFT PLEFT VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ wide for a low saturation voltage, VBN falls to about 0.2 V at the window top
XM17 PFOLD PLEFT VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ turns the left current up to the pmos mirror
XM18 PFOLD PFOLD VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 $ mirror diode, half the output device
XM19 VBN PFOLD VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ twice the left current into VBN, 140 uA of slew
XM20 PRIGHT PRIGHT VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ wide for a low saturation voltage, VBN falls to about 0.2 V at the window top
XM21 VBN PRIGHT VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 $ twice the right current out of VBN, 140 uA of slew

* high-input amplifier, nmos pair
* The pmos pair runs out of overdrive near the top of the window, where this pair takes over.
XM22 NTAIL NREF VSS VSS sg13_lv_nmos w=12u l=1u ng=6 $ 70 uA tail
XM23 NLEFT VBP NTAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ short and wide for gain at low overdrive
XM24 NRIGHT REPLICA NTAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ short and wide for gain at low overdrive
XM25 NLEFT NLEFT VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 $ mirror diode, same size as the fold device
XM26 NFOLD NLEFT VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 $ turns the left current down to the nmos mirror
XM27 NFOLD NFOLD VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ wide for a low saturation voltage, VBN falls to about 0.2 V at the window top
XM28 VBN NFOLD VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 $ twice the left current out of VBN
XM29 NRIGHT NRIGHT VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 $ mirror diode, half the output device
XM30 VBN NRIGHT VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ twice the right current into VBN
.ends replica_bias
