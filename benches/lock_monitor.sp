lock_monitor window edges, feedback sliding 3 ps a cycle against REFCLK at 533 MHz
.include header.spice
.include stdcells.spice
.include cells.spice

.param per=1.876n
.param step=3p
.param start=-150p
.param lsel=0
.param tref=1n
.param stop=190n

.csparam cper={per}
.csparam cstep={step}
.csparam cstart={start}
.csparam ctref={tref}
.csparam cstop={stop}
.csparam clast={stop-5n}

vsupply supply 0 {vdd}
vaux aux 0 {vdd}
vlsel LSEL 0 {lsel*vdd}

* reference and feedback through 50 ohm, 60 ps edges
* the selected feedback rises at tref + start + k*(per + step), so its offset grows by step each cycle
vref sourceref 0 pulse(0 {vdd} {tref} 60p 60p {per/2-60p} {per})
vfb sourcefb 0 pulse({lsel*vdd} {(1-lsel)*vdd} {tref+start} 60p 60p {(per+step)/2-60p} {per+step})
vfbb sourcefbb 0 pulse({(1-lsel)*vdd} {lsel*vdd} {tref+start} 60p 60p {(per+step)/2-60p} {per+step})
rref sourceref REFCLK 50
rfb sourcefb LCLK 50
rfbb sourcefbb LCLKB 50
cw_refclk REFCLK 0 60f $ estimated wire, 300 um reference net
cw_lclk LCLK 0 40f $ estimated wire, 200 um feedback net
cw_lclkb LCLKB 0 40f $ estimated wire, 200 um feedback net

xdut REFCLK LCLK LCLKB LSEL INWIN supply 0 lock_monitor
xsync sync INWIN aux aux aux 0 sg13g2_dfrbpq_1 $ controller synchroniser input

.options method=trap

.control
tran 5p $&cstop 0 20p
let vcc = v(supply)[0]
let half = vcc/2
let per = cper
let step = cstep
let start = cstart
let tref = ctref
meas tran inwin_first max v(inwin) from=4n to=6n
meas tran t_enter when v(inwin)=$&half rise=1 td=6n
meas tran t_leave when v(inwin)=$&half fall=1 td=$&t_enter
meas tran inwin_last max v(inwin) from=$&clast to=$&cstop
let win_early_ps = 1e12*(start+step*(t_enter-tref)/per)
let win_late_ps = 1e12*(start+step*(t_leave-tref)/per)
let win_width_ps = win_late_ps-win_early_ps
let win_ends_low = inwin_first lt 0.1*vcc and inwin_last lt 0.1*vcc
print win_early_ps
print win_late_ps
print win_width_ps
print win_ends_low

alterparam lsel=1
reset
tran 5p $&cstop 0 20p
let vcc = v(supply)[0]
let half = vcc/2
let per = cper
let step = cstep
let start = cstart
let tref = ctref
meas tran inwin_first_b max v(inwin) from=4n to=6n
meas tran t_enter_b when v(inwin)=$&half rise=1 td=6n
meas tran t_leave_b when v(inwin)=$&half fall=1 td=$&t_enter_b
meas tran inwin_last_b max v(inwin) from=$&clast to=$&cstop
let win_early_lclkb_ps = 1e12*(start+step*(t_enter_b-tref)/per)
let win_late_lclkb_ps = 1e12*(start+step*(t_leave_b-tref)/per)
let win_ends_low_lclkb = inwin_first_b lt 0.1*vcc and inwin_last_b lt 0.1*vcc
print win_early_lclkb_ps
print win_late_lclkb_ps
print win_ends_low_lclkb
.endc
.end
