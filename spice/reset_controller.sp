.subckt reset_controller RSTN CKFREE VBP IRESET VDD VSS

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
x_clear clear_n RSTN live_low live_high vbp_ok VDD VSS sg13g2_and4_2 $ five reset pins and wire

* vbp window
* vbp_ok is high while VBP lies between the floor and the ceiling, and a low vbp_ok clears the
* hold counter like a missing clock, so IRESET stays asserted until VBP is back in the window
x_window vbp_ok under_ceiling over_floor VDD VSS sg13g2_and2_1 $ one gate input

* window bias
* the string hangs from a pmos diode, so the floor is a fraction of vdd less one source-gate drop
xm_bias pbias pbias VDD VDD sg13_lv_pmos w=2u l=1u ng=1 $ carries the 3 uA string current
xr_top pbias floor_ref VSS rppd w=0.5u l=246u $ 128 kohm, with xr_bottom puts the floor at 0.288 V at tt, 0.21 V below VBP0
xr_bottom floor_ref VSS VSS rppd w=0.5u l=187u $ 97 kohm, matched strip of xr_top
xm_nbias_load nbias pbias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ half the string current, long for matching to xm_bias
xm_nbias nbias nbias VSS VSS sg13_lv_nmos w=2u l=8u ng=1 $ reference for the ceiling sink, long for matching

* ceiling
* the sink is set by the string's resistors through pbias, not by the loads, and it moves
* with vdd and the diode's drop (about 1.8, 2.3 and 2.9 uA at ss, tt and ff). Four load copies
* in series keep the cell's length with eight times the gate area of one finger, which
* brings the ceiling's sigma under mismatch from about 5 mV to under 2 mV.
xm_replica1 under_ceiling VBP stack1 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ two fingers of the cell load, same length
xm_replica2 stack1 VBP stack2 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ matched to xm_replica1
xm_replica3 stack2 VBP stack3 VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ matched to xm_replica1
xm_replica4 stack3 VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ matched to xm_replica1
xm_sink under_ceiling nbias VSS VSS sg13_lv_nmos w=2.43u l=8u ng=1 $ about 2.3 uA at tt, ceiling 39 mV under the line stall at tt and 23 mV at ss, room for the highest lock point's drift

* ceiling hysteresis
* above the ceiling a switched leg adds about 11 % to the sink, so the window opens again
* 5 to 6 mV below the trip, while the trip on rising VBP stays where it is
x_ceiling_inverter over_ceiling under_ceiling VDD VSS sg13g2_inv_1 $ one gate input
xm_hysteresis under_ceiling nbias hysteresis_tail VSS sg13_lv_nmos w=0.5u l=15u ng=1 $ about 11 % of xm_sink
xm_hysteresis_switch hysteresis_tail over_ceiling VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum, in the source of xm_hysteresis

* floor comparator
xm_tail floor_tail pbias VDD VDD sg13_lv_pmos w=1u l=1u ng=1 $ half the string current
xm_floor_vbp floor_out VBP floor_tail VDD sg13_lv_pmos w=2u l=1u ng=1 $ pmos pair for inputs near 0.3 V, long for offset
xm_floor_ref floor_mirror floor_ref floor_tail VDD sg13_lv_pmos w=2u l=1u ng=1 $ matched to xm_floor_vbp
xm_mirror_in floor_mirror floor_mirror VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ mirror load
xm_mirror_out floor_out floor_mirror VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ matched to xm_mirror_in
xm_gain over_floor floor_out VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ second stage, pulls down well against 1.5 uA
xm_gain_load over_floor pbias VDD VDD sg13_lv_pmos w=1u l=1u ng=1 $ half the string current, restores a full high level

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
x_release2 release2 IRESET ckfree_b release1 full VDD VSS sg13g2_dfrbp_2 $ q_n drives the IRESET net of about 200 fF in one stage
.ends reset_controller
