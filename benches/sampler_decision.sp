skew_sampler decisions with DOUT held 50 ps ahead of and behind the CLKP/CLKN crossing at 533 MHz
.include header.spice
.include stdcells.spice
.include cells.spice

.param per=1.876n
.param skew=-50p
.param tclk=1n
.param stop=10.5n

.csparam cper={per}
.csparam cstop={stop}

vsupply supply 0 {vdd}
vaux aux 0 {vdd}
vbp vbp 0 0.35

* 50 ohm differential clock, 60 ps edges, crossing at tclk + k*per
vclkp sourcep 0 pulse(0.35 0.85 {tclk-30p} 60p 60p {per/2-60p} {per})
vclkn sourcen 0 pulse(0.85 0.35 {tclk-30p} 60p 60p {per/2-60p} {per})
rclkp sourcep CLKP 50
rclkn sourcen CLKN 50

* DOUT crosses mid-supply at tclk + skew + k*per, 80 ps edges like the output driver
vdout sourced 0 pulse(0 {vdd} {tclk+skew-40p} 80p 80p {per/2-80p} {per})
rdout sourced DOUT 50
cpad DOUT 0 300f $ load off the IP

* reference clock, reset released half a period before the first crossing
vreset sourcer 0 pulse({vdd} 0 {tclk-per/2} 60p 60p 1u 2u)
rreset sourcer resetin 50
xresetdrive IRESET resetin aux 0 sg13g2_buf_1 $ stands in for the reset controller output
xbuffer CLKP CLKN IRESET ICLK ICLKB REFCLK CKFREE aux 0 clock_buffer

* clock buffer loads
xcell ICLK ICLKB LINE1P LINE1N vbp VBN aux 0 delay_cell
xbias vbp VBN aux 0 replica_bias
cw_iclk ICLK 0 20f $ estimated wire, 100 um to the first cell
cw_iclkb ICLKB 0 20f $ estimated wire, 100 um to the first cell
xpd1 pd1 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ detector 1 input, kit flop clock of similar capacitance
xpd2 pd2 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ detector 2 input, kit flop clock of similar capacitance
xsel1 sel1 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel2 sel2 REFCLK sel1 aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel3 sel3 REFCLK sel2 aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel4 sel4 sel4b REFCLK sel3 aux aux 0 sg13g2_dfrbp_1 $ selector release
xmonitor REFCLK 0 0 0 inwin aux 0 lock_monitor
cw_refclk REFCLK 0 60f $ estimated wire, 300 um
xrc1 rc1 CKFREE aux aux aux 0 sg13g2_dfrbpq_1 $ reset controller input, kit flop clock
cw_ckfree CKFREE 0 20f $ estimated wire, 100 um

xdut DOUT REFCLK EARLY supply 0 skew_sampler
xsync sync EARLY aux aux aux 0 sg13g2_dfrbpq_1 $ controller synchroniser input

.options method=trap

.control
* EARLY is read 0.1 ns before the end, after the fifth decision
setplot const
let from = cstop - 2*cper
let probe = cstop - 0.1n
let vcc = 0
let early_ahead_v = 0
let early_behind_v = 0
let converted_low_v = 0
let trimmed_swing_v = 0

* DOUT ahead
tran 5p $&cstop 0 20p
let vcc = v(supply)[0]
meas tran ahead find v(early) at=$&probe
meas tran low_ahead min v(xdut.converted) from=$&from to=$&cstop
meas tran trimmed_low min v(xdut.trimmed) from=$&from to=$&cstop
meas tran trimmed_high max v(xdut.trimmed) from=$&from to=$&cstop
let early_ahead_v = ahead
let converted_low_v = low_ahead
let trimmed_swing_v = trimmed_high - trimmed_low

* DOUT behind
alterparam skew=50p
reset
tran 5p $&cstop 0 20p
meas tran behind find v(early) at=$&probe
let early_behind_v = behind
setplot const
let decisions_ok = early_ahead_v gt 0.9*vcc and early_behind_v lt 0.1*vcc
echo "early_ahead_v = $&early_ahead_v"
echo "early_behind_v = $&early_behind_v"
echo "converted_low_v = $&converted_low_v"
echo "trimmed_swing_v = $&trimmed_swing_v"
echo "decisions_ok = $&decisions_ok"
.endc
.end
