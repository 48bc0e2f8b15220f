.subckt loop_selector IRESET REFCLK LCLK LCLKB VBP VBN LSEL EN1 EN2 VDD VSS

* reset
xreset RESETB IRESET VDD VSS sg13g2_inv_2 $ six flop reset pins, one small gate on the shared reset wire

* guard delay
xinput1 LCLKD LCLKB READY VDD VSS sg13g2_nor2_2 $ x2 drive for a 3 um2 pair gate, so LCLKB sees one small gate
xinput2 LCLKBD LCLK READY VDD VSS sg13g2_nor2_2 $ x2 drive for a 3 um2 pair gate, so LCLK sees one small gate
xguard LCLKBD LCLKD GUARDP GUARDN VBP VBN SWITCHED VSS delay_cell $ copy of a line cell at VBP0, so the guard tracks d0
XM1 VSS GUARDP VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 $ half a next-cell pair gate, sets the guard near a tenth of d0
XM2 VSS GUARDN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 $ same as XM1, keeps the copy symmetric
* The copy is turned off at its supply, not at VBN. Reconnecting a discharged tail gate to VBN
* at the next reset pulls the line's VBN down by about 30 mV, and the replica bias takes longer
* than a short reset to restore it.
XM3 SWITCHED COPYOFF VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ about 40 mV drop at the copy's preset current, part of the measured guard
xcopyoff COPYOFF READYB VDD VSS sg13g2_inv_2 $ drives the 40 um switch gate, keeps it off the ready flop

* guard to cmos
xconvert1 GUARDPB GUARDP VDD VSS sg13g2_inv_1 $ smallest load on the copy output
xconvert2 LATE GUARDPB VDD VSS sg13g2_inv_1 $ same as the reference buffer
xbalance1 GUARDNB GUARDN VDD VSS sg13g2_inv_1 $ dummy, balances the cell outputs

* reference buffers
xbuffer1 REFB REFCLK READY VDD VSS sg13g2_nor2_1 $ race clock, stops after the decision
xbuffer2 REFCK REFB VDD VSS sg13g2_inv_1 $ race clock, matches the late clock path
xbuffer3 COUNTB REFCLK READY VDD VSS sg13g2_nor2_1 $ counter clock, stops after the third rise
xbuffer4 COUNTCK COUNTB VDD VSS sg13g2_inv_1 $ counter clock for two flops

* event flops
xlate LATESEEN LATE VDD RESETB VDD VSS sg13g2_dfrbpq_1 $ same flop and clock edge as the reference race flop
xref1 REFSEEN1 COUNTB VDD RESETB VDD VSS sg13g2_dfrbpq_1 $ first REFCLK fall, so release needs no recovery margin before the first rise
xref2 REFSEEN2 REFCK REFSEEN1 RESETB VDD VSS sg13g2_dfrbpq_1 $ second REFCLK rise, races the late edge

* mutual exclusion
xwin2 LOOP2B LATESEEN LOOP1B VDD VSS sg13g2_nand2_1 $ same pin order on both sides for a symmetric race
xwin1 LOOP1B REFSEEN2 LOOP2B VDD VSS sg13g2_nand2_1 $ same pin order on both sides for a symmetric race

* enables
xref3 REFSEEN3 COUNTCK REFSEEN1 RESETB VDD VSS sg13g2_dfrbpq_1 $ second rise again, keeps the race node lightly loaded
xready READY READYB COUNTCK REFSEEN3 RESETB VDD VSS sg13g2_dfrbp_1 $ third rise, one period after the race
xen1 EN1 READYB LOOP1B VDD VSS sg13g2_nor2_1 $ drives one detector enable
xen2 EN2 READYB LOOP2B VDD VSS sg13g2_nor2_1 $ drives one detector enable
xsel LSEL LOOP2B VDD VSS sg13g2_inv_1 $ mux select, monitor and controller input are static loads
xbalance2 LOOP1 LOOP1B VDD VSS sg13g2_inv_1 $ dummy, matches the select inverter on the other latch node
.ends loop_selector
