.subckt duty_corrector A B SEL IRESET FCLK R VDD VSS
* R drives the output mux's reset tail: a higher R resets FCLK sooner
* A, B and SEL are not used, the mux's reset branch already follows the deselected clock

* reset decode
XM1 RUN IRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static
XM2 RUN IRESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ static

* half supply
* the same resistor as the average's, so the voltage coefficient of rppd, which weights the
* high and low halves of the cycle differently, cancels between the two
XR1 VDD MID VSS rppd w=0.5u l=96u $ about 50 kohm, 12 uA
XR2 MID VSS VSS rppd w=0.5u l=96u $ matched to XR1
XC1 MID VSS cap_cmim w=12u l=12u $ 200 fF, holds MID against the preset's kicks

* fclk average
* FCLK falls slowly while the reset is starved, and the loop would then hold its area, not
* its crossing, at half the supply, about 1.4 % of duty low at tt. The average is taken from
* a sharpened copy instead, whose first inverter switches above half the supply to make up
* for its later response to the slow edge
XM14 SHARPB FCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on FCLK
XM15 SHARPB FCLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ threshold above half the supply
XM16 SHARP SHARPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the resistor only
XM17 SHARP SHARPB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ balanced
* the switch sits at the capacitor's end of the resistor, where it always sees about half the
* supply, so its resistance is the same for both halves of the cycle
XR3 SHARP SENSE VSS rppd w=0.5u l=96u $ matched to XR1, 2 ns with XC2
XM3 SENSE RUN AVG VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ opens the average in reset
XM4 SENSE IRESET AVG VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ opens the average in reset
XC2 AVG VSS cap_cmim w=5.1u l=5.1u $ 40 fF
XM5 AVG IRESET MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ average starts from half the supply

* bias
XR4 VDD BIAS VSS rppd w=0.5u l=192u $ about 100 kohm, 7 uA reference
XM6 BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ diode
XM7 TAIL BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ 1x mirror

* integrator
* VC rises while FCLK's average is above half the supply, which speeds the reset
XM8 LEFT AVG TAIL VSS sg13_lv_nmos w=4u l=1u ng=2 $ large pair for offset
XM9 VC MID TAIL VSS sg13_lv_nmos w=4u l=1u ng=2 $ large pair for offset
XM10 LEFT LEFT VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ long mirror for offset
XM11 VC LEFT VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ long mirror for offset
XC3 VC VSS cap_cmim w=12u l=12u $ 200 fF, integrator
XM12 VC IRESET MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ preset to the centre
XM13 VC RUN MID VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ preset to the centre

* output
XR5 VC R VSS rppd w=1u l=8u $ about 2 kohm, keeps the tail's gate kicks off VC
.ends duty_corrector
