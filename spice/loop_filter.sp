.subckt loop_filter VBP IRESET VDD VSS

* filter capacitor, returned to vdd
* top plate on VBP, so the bottom-plate parasitic lands on vdd
XC1 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC2 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC3 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF
XC4 VBP VDD cap_cmim w=41u l=41u $ four 2.5 pF plates make 10 pF

* preset reference
* An nmos follower sets VBP0 a gate-source drop below vdd, so VBP0 falls at the slow corner
* and rises at the fast one, and the preset delay spreads less than with a resistive divider.
XM1 VDD IRESET REF VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ follower and reset switch, puts VBP0 at 0.49 V at tt with 1 mA
XR2 REF VSS VSS rppd w=2u l=3.6u $ 0.5 kohm, with the follower off it pulls VBP down from above the window

* preset switch
XM2 REF IRESET VBP VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ about 50 ohm at tt with its source at VBP0, small against the pull-down
.ends loop_filter
