skew_sampler balance, DOUT sliding 4 ps a cycle against CLKP at 533 MHz
.include header.spice
.include stdcells.spice
.include cells.spice

.param per=1.876n
.param step=4p
.param start=-120p
.param tclk=1n
.param stop=115n

.csparam cper={per}
.csparam cstep={step}
.csparam cstart={start}
.csparam ctclk={tclk}
.csparam cstop={stop}
.csparam clast={stop-10n}

vsupply supply 0 {vdd}
vaux aux 0 {vdd}
vbp vbp 0 0.35

* 50 ohm differential clock, 60 ps edges, crossing at tclk + k*per
vclkp sourcep 0 pulse(0.35 0.85 {tclk-30p} 60p 60p {per/2-60p} {per})
vclkn sourcen 0 pulse(0.85 0.35 {tclk-30p} 60p 60p {per/2-60p} {per})
rclkp sourcep CLKP 50
rclkn sourcen CLKN 50

* DOUT crosses mid-supply at tclk + start + k*(per + step), 80 ps edges like the output driver
vdout sourced 0 pulse(0 {vdd} {tclk+start-40p} 80p 80p {(per+step)/2-80p} {per+step})
rdout sourced DOUT 50
cpad DOUT 0 300f $ load off the IP

* reference clock, reset released before the sweep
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
tran 5p $&cstop 0 20p
let vcc = v(supply)[0]
let half = vcc/2
let per = cper
let step = cstep
let start = cstart
let tclk = ctclk
meas tran early_first min v(early) from=4n to=8n
meas tran t_flip when v(early)=$&half fall=1 td=8n
meas tran early_last max v(early) from=$&clast to=$&cstop
let balance_ps = 1e12*(start+step*(t_flip-tclk)/per)
let ends_ok = early_first gt 0.9*vcc and early_last lt 0.1*vcc
print balance_ps
print ends_ok
.endc
.end
