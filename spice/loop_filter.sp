.subckt loop_filter VBP IRESET VDD VSS

* filter capacitor, returned to vdd
* top plate on VBP, so the bottom-plate parasitic lands on vdd
XC1 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC2 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC3 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC4 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF

* preset reference, 0.30 of vdd
XR1 VDD REF VSS rppd w=1u l=4u $ 1.1 kohm top leg
XR2 REF FOOT VSS rppd w=2u l=2.85u $ 0.40 kohm bottom leg sets 0.36 V at tt, above the curve minimum at ff
XM1 FOOT IRESET VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ 30 ohm footer, divider draws current only in reset

* preset switch
XM2 REF IRESET VBP VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ 32 ohm at tt keeps 10 pF settling under 27 ns at ss and -40 C
.ends loop_filter
