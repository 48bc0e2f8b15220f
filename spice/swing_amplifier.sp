.subckt swing_amplifier INP INN OUT VDD VSS

* bias
XR1 VDD BIAS VSS rppd w=0.5u l=192u $ about 100 kohm for a 7 uA reference, saves power for the tail
XM1 BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ diode at the same density as the tail

* input pair
XM2 LEFT INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ wider pairs load the line and slow its edge
XM3 RIGHT INN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ wider pairs load the line and slow its edge
XM4 TAIL BIAS VSS VSS sg13_lv_nmos w=7.6u l=0.5u ng=2 $ 15x mirror, about 110 uA tail

* pmos loads
XM5 LEFT LEFT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ small diode keeps the mirror gate light
XM6 RIGHT RIGHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ small diode keeps the mirror gate light

* output mirrors
* SWING is pulled up from RIGHT and down from LEFT, so it falls when INP rises and one
* inverter gives the output
XM7 SWING RIGHT VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ 4x source into the swing node
XM8 SINK LEFT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ 1x copy keeps the static branch current low
XM9 SINK SINK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nmos diode
XM10 SWING SINK VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=4 $ 5.2x, more than the source because this path has the extra mirror

* output inverter
XM11 OUT SWING VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ drives three mux inputs and 30 fF wire
XM12 OUT SWING VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 $ 1.8 ratio for equal edges
.ends swing_amplifier
