.subckt clock_divider CKFREE RST_N CLK VDD VSS

* reset synchroniser
x_high one VDD VSS sg13g2_tiehi $ constant for the first stage
x_sync1 sync1 sync1_b CKFREE one RST_N VDD VSS sg13g2_dfrbp_1 $ minimum size, RST_N is asynchronous to CKFREE
x_sync2 run run_b CKFREE sync1 RST_N VDD VSS sg13g2_dfrbp_1 $ second stage gives a full period to resolve

* divide by four
x_phase1 phase1 phase1_b CKFREE phase2_b run VDD VSS sg13g2_dfrbp_1 $ minimum size, two-stage johnson ring gives 50 % duty
x_phase2 phase2 phase2_b CKFREE phase1 run VDD VSS sg13g2_dfrbp_1 $ minimum size, second ring stage
x_drive CLK phase2 VDD VSS sg13g2_buf_4 $ controller clock tree root and 50 fF of wire
.ends clock_divider
