.subckt lock_monitor REFCLK LCLK LCLKB LSEL INWIN VDD VSS

* feedback select
* a nand select is used in place of a kit mux because the mux output moves by 14 ps when its
* idle input toggles, and the reference copy below has no toggling idle input
x1 LSELB LSEL VDD VSS sg13g2_inv_1 $ static select
x2 PASS0 LCLK LSELB VDD VSS sg13g2_nand2_1 $ loop 1 feedback, data on pin A
x3 PASS1 LCLKB LSEL VDD VSS sg13g2_nand2_1 $ loop 2 feedback, data on pin A
x4 FEEDBACK PASS0 PASS1 VDD VSS sg13g2_nand2_1 $ recombines the two paths

* reference copy of the select
x5 REFERENCEPASS REFCLK VDD VDD VSS sg13g2_nand2_1 $ same cell and pin as the feedback path
x6 REFERENCE REFERENCEPASS VDD VDD VSS sg13g2_nand2_1 $ same cell and pin as the feedback path

* window delays
x7 REFERENCEB REFERENCE VDD VSS sg13g2_inv_2 $ first window stage, also the complement for the latch
x8 REFERENCELATE REFERENCEB VDD VSS sg13g2_inv_2 $ two fast stages set the window half-width
x9 FEEDBACKB FEEDBACK VDD VSS sg13g2_inv_2 $ copy of the reference chain
x10 FEEDBACKLATE FEEDBACKB VDD VSS sg13g2_inv_2 $ copy of the reference chain

* early and late latches
* each latch is clocked by the delayed copy of one edge and samples the other edge, so the
* latch decision offset adds to both window edges alike and the window stays centred
xlate REFERENCELATE FEEDBACK FEEDBACKB FEEDBACKSEEN VDD VSS sense_latch
xearly FEEDBACKLATE REFERENCE REFERENCEB REFERENCESEEN VDD VSS sense_latch
x11 INWIN FEEDBACKSEEN REFERENCESEEN VDD VSS sg13g2_and2_1 $ controller input behind its synchroniser

.ends lock_monitor
