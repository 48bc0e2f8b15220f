.subckt cmos_converter INP INN OUT VDD VSS

* input pair
XM1 LEFT INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing
XM2 RIGHT INN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing

* tail and bias
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 $ 6x mirror, 120 uA tail
XM4 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ diode for the 20 uA reference
XR1 VDD BIAS VSS rppd w=0.5u l=45u $ 30 kohm for 20 uA

* pmos loads
XM5 LEFT LEFT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ diode, short channel for a fast mirror
XM6 RIGHT RIGHT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ diode, short channel for a fast mirror

* push-pull output
* the mirrors drive OUT with no inverter after them, which saves about 45 ps.
* the edges are about 70 ps (20 to 80 %), so OUT should drive no more than the reset gate and one buffer.
XM7 OUT LEFT VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ 2x mirror sources 240 uA into the output
XM8 SINK RIGHT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 1x copy into the nmos mirror
XM9 SINK SINK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ nmos diode
XM10 OUT SINK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 2x mirror sinks as much as the pmos side sources

.ends cmos_converter
