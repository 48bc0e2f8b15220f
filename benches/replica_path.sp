replica and reference paths at code 32, 600 MHz, open loop
.include header.spice
.include stdcells.spice
.include cells.spice

.param per=1.6667n tedge=60p
.param release={2.7*per}

* supplies, one for each measured block
vdd vdd 0 {vdd}
vbuffer vddbuffer 0 {vdd}
vreplica vddreplica 0 {vdd}
vdriver vdddriver 0 {vdd}
vsampler vddsampler 0 {vdd}
vbp vbp 0 0.35

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {per/2-tedge/0.6} {per})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {per/2-tedge/0.6} {per})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* reset released in the clock low phase, trim code 32
vreset reset_src 0 pwl(0 {vdd} {release} {vdd} {release+60p} 0)
rreset reset_src resetin 50
xresetdrive ireset resetin vdd 0 sg13g2_buf_1 $ stands in for the reset controller output
cw_ireset ireset 0 40f
vhigh trim_high 0 {vdd}
rtrim5 trim_high trim5 200
rtrim4 trim4 0 200
rtrim3 trim3 0 200
rtrim2 trim2 0 200
rtrim1 trim1 0 200
rtrim0 trim0 0 200

* input buffer and one line cell at preset
xbuffer clkp clkn ireset iclk iclkb refclk ckfree vddbuffer 0 clock_buffer
xcell iclk iclkb linep linen vbp vbn vdd 0 delay_cell
xbias vbp vbn vdd 0 replica_bias
cw_iclk iclk 0 20f
cw_iclkb iclkb 0 20f
cw_linep linep 0 10f
cw_linen linen 0 10f
xfree1 free1 ckfree vdd vdd vdd 0 sg13g2_dfrbpq_1 $ reset controller input
xfree2 free2 ckfree vdd vdd vdd 0 sg13g2_dfrbpq_1 $ divider input
cw_ckfree ckfree 0 20f

* amplifier pair, output path with loop 1 selected
xamp linep linen dclk vdd 0 swing_amplifier
xampb linen linep dclkb vdd 0 swing_amplifier
cw_dclk dclk 0 30f
cw_dclkb dclkb 0 30f
xmux dclk dclkb 0 reset fclk vdd 0 output_mux
xcorrector dclk dclkb 0 ireset fclk reset vdd 0 duty_corrector
cw_fclk fclk 0 20f
xdriver fclk dout vdddriver 0 output_driver
cdout dout 0 300f

* replica
xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vddreplica 0 replica_delay
cw_lclk lclk 0 40f
cw_lclkb lclkb 0 40f

* loads on the reference and feedback nets
xselect ireset refclk lclk lclkb vbp vbn lsel en1 en2 vdd 0 loop_selector
xpd1 en1 refclk lclk up1 dn1 vdd 0 phase_detector
xpd2 en2 refclk lclkb up2 dn2 vdd 0 phase_detector
xmonitor refclk lclk lclkb lsel inwin vdd 0 lock_monitor
xsampler dout refclk early vddsampler 0 skew_sampler
cw_refclk refclk 0 60f
cw_lsel lsel 0 20f

.options method=trap
.tran 20p 22n 0 20p

.control
run
let vcc = v(vdd)[0]
let half = vcc/2
let per = 1.6667e-9
let release = 2.7*per
let pins = v(clkp)-v(clkn)

* edges are counted from the release, so every pair belongs to the same input cycle
let iclk_pair = v(iclk)-v(iclkb)
meas tran p_iclk trig pins val=0 rise=8 td=$&release targ iclk_pair val=0 rise=8 td=$&release
meas tran p_refclk trig pins val=0 rise=8 td=$&release targ v(refclk) val=$&half rise=8 td=$&release
meas tran p_replica trig v(dclk) val=$&half rise=8 td=$&release targ v(lclk) val=$&half rise=8 td=$&release
meas tran p_out trig v(dclk) val=$&half rise=8 td=$&release targ v(dout) val=$&half rise=8 td=$&release
meas tran t_start when pins=0 rise=7 td=$&release
let t_end = t_start + 2*per
meas tran i_buffer avg i(vbuffer) from=$&t_start to=$&t_end
meas tran i_replica avg i(vreplica) from=$&t_start to=$&t_end
meas tran i_driver avg i(vdriver) from=$&t_start to=$&t_end
meas tran i_sampler avg i(vsampler) from=$&t_start to=$&t_end

let iclk_ps = p_iclk*1e12
let refclk_ps = p_refclk*1e12
let replica_ps = p_replica*1e12
let out_ps = p_out*1e12
let replica_minus_reference_ps = (p_replica - p_refclk)*1e12
let dout_skew_ps = (p_out - p_replica + p_refclk)*1e12
let buffer_ma = -i_buffer*1e3
let replica_ma = -i_replica*1e3
let driver_ma = -i_driver*1e3
let sampler_ma = -i_sampler*1e3
print iclk_ps
print refclk_ps
print replica_ps
print out_ps
print replica_minus_reference_ps
print dout_skew_ps
print buffer_ma
print replica_ma
print driver_ma
print sampler_ma
.endc
.end
