.subckt cml_receiver INP INN OUTP OUTN VDD VSS

* loads
XR1 VDD OUTN VSS rppd w=1u l=5.4u $ 1.5 kohm, 0.45 V swing at 300 uA, lighter RC on the line driver pair
XR2 VDD OUTP VSS rppd w=1u l=5.4u $ matched to XR1

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ wide, so vgs near vth leaves tail headroom at 0.6 V common mode
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ wide, so vgs near vth leaves tail headroom at 0.6 V common mode

* tail and bias
XM3 TAIL BIAS VSS VSS sg13_lv_nmos w=15u l=0.5u ng=4 $ 7.5x mirror, 300 uA tail
XM4 BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ diode for the 40 uA reference
XR3 VDD BIAS VSS rppd w=0.5u l=30u $ 17 kohm, swing tracks the load resistors

.ends cml_receiver
