replica trim codes for the behavioural model
.include header.spice
.include stdcells.spice
.include cells.spice

* one rise and one fall from the operating point, 1.5 ns apart
.param tstart=0.2n width=1.5n

* supplies
vdd vdd 0 {vdd}

* complementary dclk pair, 50 ohm and 60 ps edges
vclk clk 0 pwl(0 0 {tstart} 0 {tstart+60p} {vdd} {tstart+width} {vdd} {tstart+width+60p} 0)
vclkb clkb 0 pwl(0 {vdd} {tstart} {vdd} {tstart+60p} 0 {tstart+width} 0 {tstart+width+60p} {vdd})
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
