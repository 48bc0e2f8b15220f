.subckt cml_receiver INP INN OUTP OUTN VDD VSS

* loads
XR1 VDD OUTN VSS rppd w=1u l=8.1u $ 2.25 kohm, 0.45 V swing at 200 uA
XR2 VDD OUTP VSS rppd w=1u l=8.1u $ matched to XR1

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ wide, so vgs near vth leaves tail headroom at 0.6 V common mode
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ wide, so vgs near vth leaves tail headroom at 0.6 V common mode

* tail and bias
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 $ 20x mirror, 200 uA tail
XM4 BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ diode for the 10 uA reference
XR3 VDD BIAS VSS rppd w=0.5u l=120u $ 68 kohm, swing tracks the load resistors

.ends cml_receiver
