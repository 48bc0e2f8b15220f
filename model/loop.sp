behavioural dual-loop dll

.param freq=533e6
.param duty=0.5
.param cycles=600
.param trst=5n

.param vdd=1.2

* delay curve, line plus amplifier plus replica, and the trim's offset from code 32
.param cv1=0.35
.param cv2=0.40
.param cv3=0.45
.param cv4=0.50
.param cv5=0.55
.param cv6=0.60
.param cv7=0.70
.param cv8=0.80
.param cd1=1.0n
.param cd2=1.1n
.param cd3=1.2n
.param cd4=1.35n
.param cd5=1.5n
.param cd6=1.7n
.param cd7=2.2n
.param cd8=2.8n
.param offsetp=0
.param offsetn=0
.param vbp0=0.35

* line's time step as a fraction of one stage's delay
.param linestep=0.07

* selector guard
.param ds=110p

* pump currents against VBP, filter and compliance
.param pv1=0.35
.param pv2=0.40
.param pv3=0.45
.param pv4=0.50
.param pv5=0.55
.param pv6=0.60
.param pv7=0.70
.param pv8=0.80
.param pu1=150u
.param pu2=150u
.param pu3=150u
.param pu4=150u
.param pu5=150u
.param pu6=150u
.param pu7=150u
.param pu8=150u
.param pn1=150u
.param pn2=150u
.param pn3=150u
.param pn4=150u
.param pn5=150u
.param pn6=150u
.param pn7=150u
.param pn8=150u
.param cf=10p
.param vhigh=0.8

* detector reset delay and the delay of every other gate
.param treset=100p
.param tgate=10p

.param period={1/freq}
.csparam tstop={cycles/freq}
.csparam tmax={1/freq/100}

.options method=trap

* digital primitives
.model hi d_pullup(load=1f)
.model inv d_inverter(rise_delay={tgate} fall_delay={tgate} input_load=1f)
.model and d_and(rise_delay={tgate} fall_delay={tgate} input_load=1f)
.model nand d_nand(rise_delay={tgate} fall_delay={tgate} input_load=1f)
.model or d_or(rise_delay={tgate} fall_delay={tgate} input_load=1f)
.model dff d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=0)

* bridges
.param tedge=30p
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={tedge} t_fall={tedge})
.model todigital adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1f fall_delay=1f)

* REFCLK reaches the detectors as a digital edge, late by half a bridge edge
* like the analog REFCLK. Sampling it back through an adc_bridge would add
* up to one time step of jitter.
.model halfedge d_buffer(rise_delay={tedge/2} fall_delay={tedge/2} input_load=1f)

* Verilog-A blocks. Written as type(name=value ...), an OSDI model loses its
* first parameter in this ngspice, so no parentheses are used here.
.model line dll_line v1={cv1} v2={cv2} v3={cv3} v4={cv4} v5={cv5} v6={cv6} v7={cv7} v8={cv8}
+ d1={cd1} d2={cd2} d3={cd3} d4={cd4} d5={cd5} d6={cd6} d7={cd7} d8={cd8}
+ offsetp={offsetp} offsetn={offsetn} step={linestep}
.model pump dll_pump_filter w1={pv1} w2={pv2} w3={pv3} w4={pv4} w5={pv5} w6={pv6} w7={pv7} w8={pv8}
+ u1={pu1} u2={pu2} u3={pu3} u4={pu4} u5={pu5} u6={pu6} u7={pu7} u8={pu8}
+ n1={pn1} n2={pn2} n3={pn3} n4={pn4} n5={pn5} n6={pn6} n7={pn7} n8={pn8}
+ cf={cf} vbp0={vbp0} vhigh={vhigh}

* divide by 4, reset by RST_N synchronised on CKFREE
.subckt clock_divider ckfree rst_n clk
aone one hi
arstb rst_n rstb inv
async1 one ckfree null rstb sync1 null dff
async2 sync1 ckfree null rstb sync2 sync2b dff
ahalf halfb ckfree null sync2b half halfb dff
aquarter clkb halfb null sync2b clk clkb dff
.ends clock_divider

* controller stand-in, raises RSTN two CLK cycles after RST_N
.subckt sequencer clk rst_n rstn
aone one hi
arstb rst_n rstb inv
astep1 one clk null rstb step1 null dff
astep2 step1 clk null rstb rstn null dff
.ends sequencer

* release IRESET on a falling clock edge
.subckt reset_controller rstn ckfree ireset
arstnb rstn rstnb inv
ackfreeb ckfree ckfreeb inv
arelease rstn ckfreeb null rstnb released ireset dff
.ends reset_controller

.subckt clock_buffer ckfree ireset iclk iclkb refclk
arun ireset run inv
aiclk [ckfree run] iclk and
aiclkb [ckfree run] iclkb nand
arefclk [ckfree run] refclk and
.ends clock_buffer

* LSEL when LCLKB's first rise plus ds comes before REFCLK's second rise
.subckt loop_selector ireset refclk lclkb lsel en1 en2
.model guard d_buffer(rise_delay={ds} fall_delay={ds} input_load=1f)
aone one hi
aguard lclkb late guard
arefb refclk refb inv
afirst one late null ireset first null dff
afall one refb null ireset fall null dff
asecond fall refclk null ireset second null dff
adecide first second null ireset lsel lselb dff
adone second refb null ireset done null dff
aen1 [done lselb] en1 and
aen2 [done lsel] en2 and
.ends loop_selector

* Each detector arms on the first feedback edge after EN, so its first
* comparison starts from feedback and can only raise VBP.
.subckt phase_detector en ref fb up dn
.model clear d_and(rise_delay={treset} fall_delay={tgate} input_load=1f)
aone one hi
aenb en enb inv
aarm one fb null enb arm armb dff
aup one fb null upclear up null dff
adn one ref null dnclear dn null dff
aclear [up dn] reset clear
aupclear [enb reset] upclear or
adnclear [armb reset] dnclear or
.ends phase_detector

* supply, input clock and RST_N
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} {period/4} 60p 60p {duty*period-60p} {period})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+60p} {vdd})
ainputs [clkin rst_n] [d_ckfree d_rst_n] todigital

* reset and start-up
xdivider d_ckfree d_rst_n d_clk clock_divider
xsequencer d_clk d_rst_n d_rstn sequencer
xreset d_rstn d_ckfree d_ireset reset_controller
xbuffer d_ckfree d_ireset d_iclk d_iclkb d_refclk clock_buffer
abuffer [d_iclk d_iclkb d_refclk d_ireset d_rstn] [iclk iclkb refclk ireset rstn] toanalog

* line, amplifier and replica
nline iclk iclkb vbp lclk lclkb vdd 0 line

* selection and detectors
afeedback [lclk lclkb] [d_lclk d_lclkb] todigital
aref d_refclk d_ref halfedge
xselector d_ireset d_ref d_lclkb d_lsel d_en1 d_en2 loop_selector
xdetector1 d_en1 d_ref d_lclk d_up1 d_dn1 phase_detector
xdetector2 d_en2 d_ref d_lclkb d_up2 d_dn2 phase_detector

* pump and filter
apump [d_up1 d_dn1 d_up2 d_dn2 d_lsel] [up1 dn1 up2 dn2 lsel] toanalog
npump up1 dn1 up2 dn2 ireset vbp vdd 0 pump

.control
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(rstn) v(ireset) v(iclk) v(refclk) v(lclk) v(lclkb) v(lsel) v(vbp)
.endc

.end
