.subckt phase_detector EN REF FB UP DN VDD VSS

* feedback side
XM1 PULL_FB RESET_FB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 $ series precharge, blocked during reset
XM2 READY_FB FB PULL_FB VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 $ precharges the ready node while FB is low
XM3 READY_FB RESET_FB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds the ready node low while held
XM4 FIRED_FB_N READY_FB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ fast restore sets the end of the pulse
XM5 FIRED_FB_N FB STACK_FB VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ edge evaluation, fast fall
XM6 STACK_FB READY_FB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ edge evaluation, fast fall
XM13 READY_FB DN CLEAR_FB VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ clears the ready node once both outputs are high
XM14 CLEAR_FB UP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ clears the ready node once both outputs are high
x1 UP FIRED_FB_N VDD VSS sg13g2_inv_2 $ drives the pump, the clear stacks and the wire

* reference side
XM7 PULL_REF RESET_REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 $ same as the feedback side
XM8 READY_REF REF PULL_REF VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 $ same as the feedback side
XM9 READY_REF RESET_REF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the feedback side
XM10 FIRED_REF_N READY_REF VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ same as the feedback side
XM11 FIRED_REF_N REF STACK_REF VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the feedback side
XM12 STACK_REF READY_REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the feedback side
XM15 READY_REF UP CLEAR_REF VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the feedback side
XM16 CLEAR_REF DN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the feedback side
x2 DN FIRED_REF_N VDD VSS sg13g2_inv_2 $ same as UP

* reset and hold
* The clear stacks end both pulses about 95 ps after the later edge (tt).
* The gate path below is slower and mostly does not fire in normal operation.
* It holds the detector while EN is low or until armed, and it takes over
* if the stacks ever leave both outputs high.
x3 BOTH_N UP DN VDD VSS sg13g2_nand2_1 $ both outputs high
x4 RESET_FB BOTH_N EN VDD VSS sg13g2_nand2_1 $ both fired, or held while EN is low
x8 RESET_REF BOTH_N ARMED VDD VSS sg13g2_nand2_1 $ both fired, or held until armed

* arming
* The reference side is released by the first FB edge after EN rises, so the
* first comparison is always FB then REF and the first pump action is UP.
x5 HIGH VDD VSS sg13g2_tiehi $ constant D for the arming flop
x6 ARMED FB HIGH EN VDD VSS sg13g2_dfrbpq_1 $ set by the first FB edge, cleared by EN low

* The flop clock input is one inv_1, so an inv_1 on REF balances the load
* on FB. A mismatch in input load would show up as static phase error.
x7 UNUSED REF VDD VSS sg13g2_inv_1 $ load dummy for the flop clock pin
.ends phase_detector
