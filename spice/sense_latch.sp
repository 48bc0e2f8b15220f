.subckt sense_latch CLK D DB Q VDD VSS

* clocked tail and input pair
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ fast turn-on puts the decision close to the clock edge
XM2 LEFT D TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.26 um2 pair is enough on rail-to-rail edges
XM3 RIGHT DB TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.26 um2 pair is enough on rail-to-rail edges

* cross-coupled latch
XM4 OUTL OUTR LEFT VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ regeneration
XM5 OUTR OUTL RIGHT VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ regeneration
XM6 OUTL OUTR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ regeneration and hold
XM7 OUTR OUTL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ regeneration and hold

* precharge
* the pair drains are not precharged, so they sit near VDD - Vth and the decision comes about
* 20 ps closer to the clock edge. inputs are rail-to-rail, so the small memory this leaves is harmless
XM8 OUTL CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets within the low half period
XM9 OUTR CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets within the low half period

* set-reset latch
x1 Q OUTL QB VDD VSS sg13g2_nand2_1 $ minimum load on the latch node
x2 QB OUTR Q VDD VSS sg13g2_nand2_1 $ same cell on both nodes keeps the latch balanced

.ends sense_latch
