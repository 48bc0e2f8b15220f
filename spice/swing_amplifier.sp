.subckt swing_amplifier INP INN OUT VDD VSS

* bias
XR1 VDD BIAS VSS rppd w=0.5u l=48u $ about 25 kohm for a 28 uA reference
XM1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ diode for the reference

* input pair
XM2 LEFT INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ steers fully on 0.35 V of input swing
XM3 RIGHT INN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ steers fully on 0.35 V of input swing
XM4 TAIL BIAS VSS VSS sg13_lv_nmos w=3u l=0.5u ng=2 $ 3x mirror, about 80 uA tail

* pmos loads
XM5 LEFT LEFT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ small diode, wider ones slowed the mirror
XM6 RIGHT RIGHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ small diode, wider ones slowed the mirror

* output mirrors
XM7 SWING LEFT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 2x source into the swing node
XM8 SINK RIGHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 $ 1x copy into the nmos mirror
XM9 SINK SINK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nmos diode
XM10 SWING SINK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 $ 2x sink, matches the source

* output inverters
* the first inverter trips high (3:1) because the sink path has one more mirror node than
* the source path, and the early trip on falling SWING evens the two output edges
XM11 SWINGB SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the swing node
XM12 SWINGB SWING VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ 3:1 trip point, see above
XM13 OUT SWINGB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ drives mux, replica input and 30 fF wire
XM14 OUT SWINGB VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=3 $ 1.8 ratio for equal edges
.ends swing_amplifier
