.subckt cmos_converter INP INN OUT VDD VSS

* input pair
* the pair inputs are crossed so that the single output inverter restores the polarity
XM1 LEFT INN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing
XM2 RIGHT INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing

* tail and bias
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 $ 6x mirror, 120 uA tail
XM4 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ diode for the 20 uA reference
XR1 VDD BIAS VSS rppd w=0.5u l=45u $ 30 kohm for 20 uA

* pmos loads
XM5 LEFT LEFT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ diode, short channel for a fast mirror
XM6 RIGHT RIGHT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ diode, short channel for a fast mirror

* output mirrors
XM7 SWING LEFT VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ 2x mirror sources into the swing node
XM8 SINK RIGHT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 1x copy into the nmos mirror
XM9 SINK SINK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ nmos diode
XM10 SWING SINK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 2x mirror sinks as much as the pmos side sources

* output inverter
XM11 OUT SWING VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives two kit gate inputs
XM12 OUT SWING VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 2:1 for equal edges

.ends cmos_converter
