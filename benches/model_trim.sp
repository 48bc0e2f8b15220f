replica trim codes for the behavioural model
.include header.spice
.include stdcells.spice
.include cells.spice

* supplies
vdd vdd 0 {vdd}

* a 500 MHz pair, measured on the second rise of each, because the first edge from
* the operating point read the offset at code 0 about 40 ps short of the trim bench
vclk clk 0 pulse(0 {vdd} 0.2n 60p 60p 0.94n 2n)
vclkb clkb 0 pulse({vdd} 0 0.2n 60p 60p 0.94n 2n)
rclk clk dclk 50
rclkb clkb dclkb 50

* code bits through 1 kohm like a register output
vt5 t5_src 0 0
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt5 t5_src trim5 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vdd 0 replica_delay

* lclk fan-out as in the trim bench
xselect selectb lclk vdd 0 sg13g2_inv_2
xmonitor monitorb lclk vdd vdd 0 sg13g2_nand2_1
xdetector detectorb lclk vdd 0 sg13g2_inv_2
cw_lclk lclk 0 40f
xselectb selectbb lclkb vdd 0 sg13g2_inv_2
xmonitorb monitorbb lclkb vdd vdd 0 sg13g2_nand2_1
xdetectorb detectorbb lclkb vdd 0 sg13g2_inv_2
cw_lclkb lclkb 0 40f

.options method=trap

.control
@CONTROL@
.endc
.end
