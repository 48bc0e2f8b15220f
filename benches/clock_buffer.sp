clock_buffer at 533 and 600 MHz, reset released in the clock low phase
.include header.spice
.include stdcells.spice
.include cells.spice

.param per=1.876n
.param half={vdd/2}

vsupply supply 0 {vdd}
vaux aux 0 {vdd}
vbp vbp 0 0.35

* 50 ohm differential clock, 60 ps edges
vclkp sourcep 0 pulse(0.35 0.85 {per/4} 60p 60p {per/2-60p} {per})
vclkn sourcen 0 pulse(0.85 0.35 {per/4} 60p 60p {per/2-60p} {per})
rclkp sourcep CLKP 50
rclkn sourcen CLKN 50

* reset falls at the middle of the fourth low phase
vreset sourcer 0 pulse({vdd} 0 {4*per-30p} 60p 60p 1u 2u)
rreset sourcer resetin 50
xresetdrive IRESET resetin aux 0 sg13g2_buf_1 $ stands in for the reset controller output
cw_ireset IRESET 0 40f $ estimated wire, 200 um to buffer, selector and filter

xdut CLKP CLKN IRESET ICLK ICLKB REFCLK CKFREE supply 0 clock_buffer

* line input, first cell at the preset control
xcell ICLK ICLKB LINE1P LINE1N vbp VBN aux 0 delay_cell
xcell2 LINE1P LINE1N LINE2P LINE2N vbp VBN aux 0 delay_cell
xbias vbp VBN aux 0 replica_bias
cw_iclk ICLK 0 20f $ estimated wire, 100 um to the first cell
cw_iclkb ICLKB 0 20f $ estimated wire, 100 um to the first cell

* reference fan-out
xpd1 pd1 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ detector 1 input, kit flop clock of similar capacitance
xpd2 pd2 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ detector 2 input, kit flop clock of similar capacitance
xsel1 sel1 REFCLK aux aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel2 sel2 REFCLK sel1 aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel3 sel3 REFCLK sel2 aux aux 0 sg13g2_dfrbpq_1 $ selector reference count
xsel4 sel4 sel4b REFCLK sel3 aux aux 0 sg13g2_dfrbp_1 $ selector release
xmonitor REFCLK 0 0 0 inwin aux 0 lock_monitor
xsampler 0 REFCLK early aux 0 skew_sampler
cw_refclk REFCLK 0 60f $ estimated wire, 300 um

* free clock fan-out
xrc1 rc1 CKFREE aux aux aux 0 sg13g2_dfrbpq_1 $ reset controller input, kit flop clock
xdiv1 div1 CKFREE aux aux aux 0 sg13g2_dfrbpq_1 $ divider input, kit flop clock
cw_ckfree CKFREE 0 20f $ estimated wire, 100 um

.options method=trap
.tran 5p 20n 0 10p

.control
* 533 MHz
run
let vcc = v(supply)[0]
let half = vcc/2
let per = 1.876e-9
let tfirst = 4.0*per
let tsteady = 7.9*per
let iclkd = v(iclk)-v(iclkb)
meas tran ref_first trig v(clkp) val=0.6 rise=5 targ v(refclk) val=$&half rise=1
meas tran iclk_first trig v(clkp) val=0.6 rise=5 targ iclkd val=0 rise=1
* the reference path is longer than half a period, so its edge is searched from the pin edge
meas tran pin_steady when v(clkp)=0.6 rise=1 td=$&tsteady
meas tran ref_steady trig v(clkp) val=0.6 rise=1 td=$&tsteady targ v(refclk) val=$&half rise=1 td=$&pin_steady
meas tran iclk_steady trig v(clkp) val=0.6 rise=1 td=$&tsteady targ iclkd val=0 rise=1 td=$&tsteady
meas tran ref_rise when v(refclk)=$&half rise=1 td=$&pin_steady
meas tran ref_high trig v(refclk) val=$&half rise=1 td=$&pin_steady targ v(refclk) val=$&half fall=1 td=$&ref_rise
let tend = tsteady+2*per
meas tran iclk_max max v(iclk) from=$&tsteady to=$&tend
meas tran iclk_min min v(iclk) from=$&tsteady to=$&tend
meas tran ref_first_top max v(refclk) from=$&tfirst to=$&tsteady
let refclk_delay_533_ps = ref_steady*1e12
let iclk_delay_533_ps = iclk_steady*1e12
let iclk_high_533_v = iclk_max
let iclk_low_533_v = iclk_min
let iclk_swing_533_v = iclk_max-iclk_min
let refclk_duty_533_pct = 100*ref_high/per
let start_skew_533_ps = 1e12*((ref_first-ref_steady)-(iclk_first-iclk_steady))
let start_ok_533 = abs(ref_first-ref_steady) lt 10e-12 and abs(iclk_first-iclk_steady) lt 10e-12 and ref_first_top gt 0.95*vcc
print refclk_delay_533_ps
print iclk_delay_533_ps
print iclk_high_533_v
print iclk_low_533_v
print iclk_swing_533_v
print refclk_duty_533_pct
print start_skew_533_ps
print start_ok_533

* 600 MHz
alterparam per=1.6667n
reset
run
let vcc = v(supply)[0]
let half = vcc/2
let per = 1.6667e-9
let tfirst = 4.0*per
let tsteady = 7.9*per
let iclkd = v(iclk)-v(iclkb)
meas tran ref_first6 trig v(clkp) val=0.6 rise=5 targ v(refclk) val=$&half rise=1
meas tran iclk_first6 trig v(clkp) val=0.6 rise=5 targ iclkd val=0 rise=1
meas tran pin_steady6 when v(clkp)=0.6 rise=1 td=$&tsteady
meas tran ref_steady6 trig v(clkp) val=0.6 rise=1 td=$&tsteady targ v(refclk) val=$&half rise=1 td=$&pin_steady6
meas tran iclk_steady6 trig v(clkp) val=0.6 rise=1 td=$&tsteady targ iclkd val=0 rise=1 td=$&tsteady
meas tran ref_rise6 when v(refclk)=$&half rise=1 td=$&pin_steady6
meas tran ref_high6 trig v(refclk) val=$&half rise=1 td=$&pin_steady6 targ v(refclk) val=$&half fall=1 td=$&ref_rise6
let tend = tsteady+2*per
meas tran iclk_max6 max v(iclk) from=$&tsteady to=$&tend
meas tran iclk_min6 min v(iclk) from=$&tsteady to=$&tend
meas tran ref_first_top6 max v(refclk) from=$&tfirst to=$&tsteady
let power = -v(supply)*i(vsupply)
meas tran power_avg avg power from=$&tsteady to=$&tend
meas tran current_avg avg i(vsupply) from=$&tsteady to=$&tend

* converter output edges, 20 to 80 %
let low = 0.2*vcc
let high = 0.8*vcc
meas tran rise_start when v(xdut.converted)=$&low rise=1 td=$&tsteady
meas tran rise_time trig v(xdut.converted) val=$&low rise=1 td=$&tsteady targ v(xdut.converted) val=$&high rise=1 td=$&rise_start
meas tran fall_start when v(xdut.converted)=$&high fall=1 td=$&tsteady
meas tran fall_time trig v(xdut.converted) val=$&high fall=1 td=$&tsteady targ v(xdut.converted) val=$&low fall=1 td=$&fall_start
let refclk_delay_600_ps = ref_steady6*1e12
let iclk_delay_600_ps = iclk_steady6*1e12
let iclk_high_600_v = iclk_max6
let iclk_low_600_v = iclk_min6
let iclk_swing_600_v = iclk_max6-iclk_min6
let refclk_duty_600_pct = 100*ref_high6/per
let start_skew_600_ps = 1e12*((ref_first6-ref_steady6)-(iclk_first6-iclk_steady6))
let start_ok_600 = abs(ref_first6-ref_steady6) lt 10e-12 and abs(iclk_first6-iclk_steady6) lt 10e-12 and ref_first_top6 gt 0.95*vcc
let power_600_mw = power_avg*1e3
let current_600_ma = -current_avg*1e3
let converter_rise_ps = rise_time*1e12
let converter_fall_ps = fall_time*1e12
print refclk_delay_600_ps
print iclk_delay_600_ps
print iclk_high_600_v
print iclk_low_600_v
print iclk_swing_600_v
print refclk_duty_600_pct
print start_skew_600_ps
print start_ok_600
print power_600_mw
print current_600_ma
print converter_rise_ps
print converter_fall_ps
.endc
.end
