loop selection and delay curve, open loop
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=@PERIOD@ duty=@DUTY@ tedge=60p
.param release={duty*period+0.3*(1-duty)*period}
.param @BITS@
.param hold=@HOLD@ vbp_level=@VBP_LEVEL@

* supplies
vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {duty*period-tedge/0.6} {period})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {duty*period-tedge/0.6} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* release in the low phase, trim code
vireset ireset_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rireset ireset_src ireset 200
vt5 t5_src 0 {b5*vdd}
vt4 t4_src 0 {b4*vdd}
vt3 t3_src 0 {b3*vdd}
vt2 t2_src 0 {b2*vdd}
vt1 t1_src 0 {b1*vdd}
vt0 t0_src 0 {b0*vdd}
rt5 t5_src trim5 200
rt4 t4_src trim4 200
rt3 t3_src trim3 200
rt2 t2_src trim2 200
rt1 t1_src trim1 200
rt0 t0_src trim0 200

* the IP from the input to the selector, pump left out
xbuffer clkp clkn ireset iclk iclkb refclk ckfree vdd 0 clock_buffer
xline iclk iclkb linep linen vbp vbn vdd 0 vcdl
xamp linep linen dclk vdd 0 swing_amplifier
xampb linen linep dclkb vdd 0 swing_amplifier
xmux dclk dclkb lsel reset fclk vdd 0 output_mux
xcorrector dclk dclkb lsel ireset fclk reset vdd 0 duty_corrector
xdriver fclk dout vdd 0 output_driver
xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vdd 0 replica_delay
xselect ireset refclk lclk lclkb vbp vbn lsel en1 en2 vdd 0 loop_selector
xfilter vbp @FILTER_RESET@ vdd 0 loop_filter

* curve runs keep the preset off, so the held level is already on VBP at the first edge
vpreset_off preset_off_src 0 0
rpreset_off preset_off_src preset_off 200

* next stages as loads
xpd1 en1 refclk lclk up1 dn1 vdd 0 phase_detector
xpd2 en2 refclk lclkb up2 dn2 vdd 0 phase_detector
xmonitor refclk lclk lclkb lsel inwin vdd 0 lock_monitor
cdout dout 0 300f

* input stages of the skew sampler and the reset controller
* Only their first devices load REFCLK, CKFREE and VBP, and the rest of the two blocks
* took a third of every run's time.
xrefsample refclk 0 0 refsample vdd 0 sense_latch $ sampler latch clocked by REFCLK
xckfree_inv ckfree_b ckfree vdd 0 sg13g2_inv_1 $ reset controller clock inverter
xckfree_gate count_clock ckfree 0 vdd 0 sg13g2_lgcp_1 $ hold counter clock gate
xckfree_low 0 ckfree 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 $ missing-clock detector gate, drain near ground while the clock runs
* one device with the whole gate area of the ceiling's four stages, because four separate
* copies made case_300_50 at tt fail on a time step too small
xvbp_ceiling vdd vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ gate area of the ceiling stack (four 6u/0.13u copies) in one device, drain high inside the window
xvbp_floor vdd vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ window floor comparator gate

* estimated wire loads as in dll_core
cw_iclk iclk 0 20f
cw_iclkb iclkb 0 20f
cw_refclk refclk 0 60f
cw_linep linep 0 10f
cw_linen linen 0 10f
cw_dclk dclk 0 30f
cw_dclkb dclkb 0 30f
cw_fclk fclk 0 20f
cw_lclk lclk 0 40f
cw_lclkb lclkb 0 40f
cw_vbp vbp 0 40f
cw_vbn vbn 0 40f

* VBP held through 100 ohm into the filter capacitor from the operating point on,
* so the replica bias starts settled, or left to the filter with hold=1e12
vhold vbp_src 0 {vbp_level}
rhold vbp_src vbp {hold}

* 1 Tohm from every node to ground, because operating points on the extracted line failed without it
.options method=trap klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
