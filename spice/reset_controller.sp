.subckt reset_controller RSTN CKFREE IRESET VDD VSS

x_clock_inverter ckfree_b CKFREE VDD VSS sg13g2_inv_1 $ one discharge gate and two flop clocks

* missing-clock detector
* each node is emptied during one clock phase and charged during the other, so idle_low
* only crosses the sense threshold when the clock stops low, and idle_high when it stops high
xr_low VDD idle_low VSS rppd w=0.5u l=71u $ 36 kohm with 200 fF reaches the sense threshold 5.8 ns after the last edge at tt
xc_low idle_low VSS cap_cmim w=11.5u l=11.5u $ 200 fF, large against the sense gate and drain junction
xm_low idle_low CKFREE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ empties 200 fF within a 0.78 ns phase at ss
xr_high VDD idle_high VSS rppd w=0.5u l=71u $ matched to xr_low
xc_high idle_high VSS cap_cmim w=11.5u l=11.5u $ matched to xc_low
xm_high idle_high ckfree_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to xm_low
x_sense_low live_low idle_low VDD VSS sg13g2_inv_1 $ its threshold, about half of vdd, sets the detect time with the rc
x_sense_high live_high idle_high VDD VSS sg13g2_inv_1 $ matched to x_sense_low
x_clear clear_n RSTN live_low live_high VDD VSS sg13g2_and3_2 $ five reset pins and wire

* hold counter
* sixteen counted edges after the clock returns give the loop filter preset 27 ns at 600 MHz
* to settle VBP on its 10 pF, which is the settling time that preset is sized for
x_gate count_clock CKFREE full_b VDD VSS sg13g2_lgcp_1 $ stops the counter once full so it rests at zero
x_count0 count0 count0_b count_clock count0_b clear_n VDD VSS sg13g2_dfrbp_1 $ ripple stage, minimum size
x_count1 count1 count1_b count0_b count1_b clear_n VDD VSS sg13g2_dfrbp_1 $ ripple stage, minimum size
x_count2 count2 count2_b count1_b count2_b clear_n VDD VSS sg13g2_dfrbp_1 $ ripple stage, minimum size
x_count3 count3 count3_b count2_b count3_b clear_n VDD VSS sg13g2_dfrbp_1 $ ripple stage, minimum size
x_one one VDD VSS sg13g2_tiehi $ constant for the sticky stages
x_full full full_b count3_b one clear_n VDD VSS sg13g2_dfrbp_1 $ sets on the sixteenth edge and stays set

* release on a falling edge
* the release flops are cleared by full, not by clear_n, so a clear too short to reach every
* flop can only lengthen the reset and never leaves a two-cycle pulse on IRESET
x_release1 release1 release1_b ckfree_b one full VDD VSS sg13g2_dfrbp_1 $ full is asynchronous to ckfree_b
x_release2 release2 IRESET ckfree_b release1 full VDD VSS sg13g2_dfrbp_2 $ q_n drives the 60 fF IRESET net in one stage
.ends reset_controller
