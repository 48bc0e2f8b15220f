replica at code 32 against the reference path, which holds the same trim fixed at code 32

.include header.spice
.include stdcells.spice
.include cells.spice

.param per=@PERIOD@

.csparam cper={per}

* supplies
vdd vdd 0 {vdd}

* complementary dclk pair, 50 ohm and 60 ps edges
vclk clk 0 pulse(0 {vdd} {per/2} 60p 60p {per/2-60p} {per})
vclkb clkb 0 pulse({vdd} 0 {per/2} 60p 60p {per/2-60p} {per})
rclk clk dclk 50
rclkb clkb dclkb 50

* input pins in step with dclk, 0.35 to 0.85 V each side, for the reference path
vclkp clkp_src 0 pulse(0.35 0.85 {per/2} 60p 60p {per/2-60p} {per})
vclkn clkn_src 0 pulse(0.85 0.35 {per/2} 60p 60p {per/2-60p} {per})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50
vreset reset_src 0 pwl(0 {vdd} {per/4} {vdd} {per/4+60p} 0)
rreset reset_src resetin 50
xresetdrive ireset resetin vdd 0 sg13g2_buf_1 $ stands in for the reset controller output

* code 32, each bit through 1 kohm like a register output
vhigh high 0 {vdd}
rcode5 high trim5 1k
rcode4 trim4 0 1k
rcode3 trim3 0 1k
rcode2 trim2 0 1k
rcode1 trim1 0 1k
rcode0 trim0 0 1k

xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vdd 0 replica_delay

* lclk fan-out as in dll_core
xselect selectb lclk vdd 0 sg13g2_inv_2
xmonitor monitorb lclk vdd vdd 0 sg13g2_nand2_1
xdetector detectorb lclk vdd 0 sg13g2_inv_2
cw_lclk lclk 0 40f
xselectb selectbb lclkb vdd 0 sg13g2_inv_2
xmonitorb monitorbb lclkb vdd vdd 0 sg13g2_nand2_1
xdetectorb detectorbb lclkb vdd 0 sg13g2_inv_2
cw_lclkb lclkb 0 40f

* reference path and its fan-out
xbuffer clkp clkn ireset iclk iclkb refclk ckfree vdd 0 clock_buffer
vbp vbp 0 0.35
xcell iclk iclkb line1p line1n vbp vbn vdd 0 delay_cell
xbias vbp vbn vdd 0 replica_bias
cw_iclk iclk 0 20f
cw_iclkb iclkb 0 20f
xfree ckfreeq ckfree vdd vdd vdd 0 sg13g2_dfrbpq_1
cw_ckfree ckfree 0 20f
xpd1 pd1 refclk vdd vdd vdd 0 sg13g2_dfrbpq_1 $ detector 1 input, kit flop clock of similar capacitance
xpd2 pd2 refclk vdd vdd vdd 0 sg13g2_dfrbpq_1 $ detector 2 input, kit flop clock of similar capacitance
xsel1 sel1 refclk vdd vdd vdd 0 sg13g2_dfrbpq_1 $ selector reference count
xsel2 sel2 refclk vdd vdd vdd 0 sg13g2_dfrbpq_1 $ selector reference count
xmonitorr monitorr refclk vdd vdd 0 sg13g2_nand2_1 $ monitor reference select input
cw_refclk refclk 0 60f

.options method=trap trtol=1

.control
let per = cper
let tstep = per/50

* fifth rising dclk edge, after the reset has been released for four periods
let edge = 4.5*per
let tstop = edge + 3e-9
tran $&tstep $&tstop

* at ss the replica is longer than a 600 MHz period, so the lclk edge is searched from
* 0.35 ns after the dclk edge, which is below the shortest replica at ff
let start = edge - 0.25*per
let settle = edge + 0.35e-9
let code32 = -1
let reference = -1
meas tran code32 trig v(dclk) val=0.6 td=$&start rise=1 targ v(lclk) val=0.6 td=$&settle rise=1
let pins = v(clkp) - v(clkn)
meas tran reference trig pins val=0 td=$&start rise=1 targ v(refclk) val=0.6 td=$&settle rise=1
if code32 gt 0 & reference gt 0
  let replica = (code32 - reference)*1e9
  echo replica_ns = $&replica
else
  echo a delay measurement failed, no figures printed
end
.endc

.end
