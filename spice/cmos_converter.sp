.subckt cmos_converter INP INN OUT VDD VSS

* input pair
XM1 LEFT INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing
XM2 RIGHT INN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ switches fully on a 0.4 V input swing

* tail and bias
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ 8x mirror, about 100 uA tail at tt
XM4 BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ diode for the 12.6 uA reference
XR1 VDD BIAS VSS rppd w=0.5u l=95u $ 49.5 kohm, 12.6 uA at tt

* pmos loads
XM5 LEFT LEFT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small diode, so the tail swings the mirror gates fast
XM6 RIGHT RIGHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small diode, so the tail swings the mirror gates fast

* push-pull output
* the mirrors drive OUT with no inverter after them, which saves about 45 ps.
* the edges are about 75 ps (20 to 80 %) at tt and 100 ps at ss, so OUT should drive no
* more than the reset gate and one buffer.
XM7 OUT LEFT VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ 4x mirror, up to 400 uA into the output
XM8 SINK RIGHT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 1x copy into the nmos mirror
XM9 SINK SINK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nmos diode
XM10 OUT SINK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 4x mirror sinks as much as the pmos side sources

.ends cmos_converter
