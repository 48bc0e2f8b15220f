behavioural dual-loop dll

.param freq=533e6
.param duty=0.5
.param cycles=600
.param trst=5n

.param vdd=1.2

* delay curves, line plus amplifier plus replica, for LCLK from the input's rise (cd)
* and for LCLKB from its fall (ce)
.param cv1=0.35
.param cv2=0.39
.param cv3=0.43
.param cv4=0.47
.param cv5=0.51
.param cv6=0.55
.param cv7=0.59
.param cv8=0.63
.param cv9=0.67
.param cv10=0.71
.param cv11=0.75
.param cv12=0.79
.param cd1=1n
.param cd2=1.15n
.param cd3=1.3n
.param cd4=1.45n
.param cd5=1.6n
.param cd6=1.75n
.param cd7=1.9n
.param cd8=2.05n
.param cd9=2.2n
.param cd10=2.35n
.param cd11=2.5n
.param cd12=2.65n
.param ce1=1n
.param ce2=1.15n
.param ce3=1.3n
.param ce4=1.45n
.param ce5=1.6n
.param ce6=1.75n
.param ce7=1.9n
.param ce8=2.05n
.param ce9=2.2n
.param ce10=2.35n
.param ce11=2.5n
.param ce12=2.65n
* the cells' own delay on the rising (cl) and falling (cm) input edge, and REFCLK's
* lag behind the line's input
.param cl1=0.5n
.param cl2=0.5n
.param cl3=0.5n
.param cl4=0.5n
.param cl5=0.5n
.param cl6=0.5n
.param cl7=0.5n
.param cl8=0.5n
.param cl9=0.5n
.param cl10=0.5n
.param cl11=0.5n
.param cl12=0.5n
.param cm1=0.5n
.param cm2=0.5n
.param cm3=0.5n
.param cm4=0.5n
.param cm5=0.5n
.param cm6=0.5n
.param cm7=0.5n
.param cm8=0.5n
.param cm9=0.5n
.param cm10=0.5n
.param cm11=0.5n
.param cm12=0.5n
.param tref=0
.param vbp0=0.35

* trim offset from code 32 against the code, for LCLK and LCLKB
.param tc1=0
.param tc2=9
.param tc3=18
.param tc4=27
.param tc5=36
.param tc6=45
.param tc7=54
.param tc8=63
.param tr1=0
.param tr2=0
.param tr3=0
.param tr4=0
.param tr5=0
.param tr6=0
.param tr7=0
.param tr8=0
.param tf1=0
.param tf2=0
.param tf3=0
.param tf4=0
.param tf5=0
.param tf6=0
.param tf7=0
.param tf8=0

* DOUT against LCLK at code 32
.param skew=0

* input phase step: the input is late by phase_step from its pulse step_cycles on
.param step_cycles=1e9
.param phase_step=0

* charge pushed onto VBP over kick_width as the input's second source starts
.param kick_charge=0
.param kick_width=1n

* with early=1 a run ends 8 reference cycles after LOCKED, or 24 after CAL_DONE in a
* calibration, instead of after cycles; with restart=1 too, only after a LOCKED that
* follows an IRESET, which came once the loop had locked
.param early=0
.param restart=0

* fuse code, loaded when fuse=1, and the calibration start
.param fuse=0
.param code=32
.param calibrate=0
.param tcal=1u

* lock monitor's window edges, the feedback less REFCLK where INWIN rises and falls,
* for LCLK and for LCLKB
.param window_early_lclk=-60p
.param window_late_lclk=60p
.param window_early_lclkb=-60p
.param window_late_lclkb=60p

* skew sampler's balance, DOUT less REFCLK where EARLY flips
.param balance=0

* reset controller's missing-clock detection with the clock stopped high and low, and
* its VBP window
.param detect_high=6n
.param detect_low=6n
.param vbp_floor=0.3
.param vbp_ceiling=0.79

* with compact=1 the waveform file holds REFCLK, the chosen loop's feedback and, in a
* calibration, DOUT
.param compact=0

* line's time step as a fraction of one stage's delay, and through its output edges
.param linestep=0.07
.param edgestep=2p

* selector guard
.param ds=110p

* pump currents against VBP, their switch-on excess and its time constant, filter
* and compliance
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
.param px1=0
.param px2=0
.param px3=0
.param px4=0
.param px5=0
.param px6=0
.param px7=0
.param px8=0
.param py1=0
.param py2=0
.param py3=0
.param py4=0
.param py5=0
.param py6=0
.param py7=0
.param py8=0
.param pt1=50p
.param pt2=50p
.param pt3=50p
.param pt4=50p
.param pt5=50p
.param pt6=50p
.param pt7=50p
.param pt8=50p
.param ps1=50p
.param ps2=50p
.param ps3=50p
.param ps4=50p
.param ps5=50p
.param ps6=50p
.param ps7=50p
.param ps8=50p
.param cf=10p
.param vhigh=0.8

* detector reset delay and the delay of every other gate
.param treset=100p
.param tgate=10p

.param period={1/freq}
.csparam tstop={cycles/freq}
.csparam last_pulse={period/4+(step_cycles-1)*period}
.csparam second_source={period/4+step_cycles*period+phase_step}
.csparam kick_end={period/4+step_cycles*period+phase_step+kick_width+1n}
.csparam tmax={1/freq/100}
.csparam half={vdd/2}
.csparam early={early}
.csparam compact={compact}
.csparam calibrate={calibrate}

* 1 Tohm shunts on every node, after a model run with the filter ten times too large
* stopped on a time step too small at vdd. Gear integration, because with trap a run at
* ss and 500 MHz fell to steps of 1e-16 s at the start of an LCLKB edge and took twenty
* times as long.
.options method=gear rshunt=1e12

* digital primitives
.model hi d_pullup(load=1f)
.model lo d_pulldown(load=1f)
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

* The pump's excess lives in the first 30 to 160 ps of a pulse, and its fit takes the
* pulses as square, so they get 5 ps edges. Edges of 1 ps once stalled a run at steps
* of 1e-16 s after a calibration.
.model topump dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=5p t_fall=5p)
.model todigital adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1f fall_delay=1f)

* REFCLK reaches the detectors as a digital edge, late by half a bridge edge
* like the analog REFCLK. Sampling it back through an adc_bridge would add
* up to one time step of jitter.
.model halfedge d_buffer(rise_delay={tedge/2} fall_delay={tedge/2} input_load=1f)

* Verilog-A blocks. Written as type(name=value ...), an OSDI model loses its
* first parameter in this ngspice, so no parentheses are used here.
.model line dll_line v1={cv1} v2={cv2} v3={cv3} v4={cv4} v5={cv5} v6={cv6}
+ v7={cv7} v8={cv8} v9={cv9} v10={cv10} v11={cv11} v12={cv12}
+ d1={cd1} d2={cd2} d3={cd3} d4={cd4} d5={cd5} d6={cd6}
+ d7={cd7} d8={cd8} d9={cd9} d10={cd10} d11={cd11} d12={cd12}
+ e1={ce1} e2={ce2} e3={ce3} e4={ce4} e5={ce5} e6={ce6}
+ e7={ce7} e8={ce8} e9={ce9} e10={ce10} e11={ce11} e12={ce12}
+ lr1={cl1} lr2={cl2} lr3={cl3} lr4={cl4} lr5={cl5} lr6={cl6}
+ lr7={cl7} lr8={cl8} lr9={cl9} lr10={cl10} lr11={cl11} lr12={cl12}
+ lf1={cm1} lf2={cm2} lf3={cm3} lf4={cm4} lf5={cm5} lf6={cm6}
+ lf7={cm7} lf8={cm8} lf9={cm9} lf10={cm10} lf11={cm11} lf12={cm12}
+ tref={tref}
+ c1={tc1} c2={tc2} c3={tc3} c4={tc4} c5={tc5} c6={tc6} c7={tc7} c8={tc8}
+ r1={tr1} r2={tr2} r3={tr3} r4={tr4} r5={tr5} r6={tr6} r7={tr7} r8={tr8}
+ f1={tf1} f2={tf2} f3={tf3} f4={tf4} f5={tf5} f6={tf6} f7={tf7} f8={tf8}
+ skew={skew} step={linestep} edgestep={edgestep}
.model pump dll_pump_filter w1={pv1} w2={pv2} w3={pv3} w4={pv4} w5={pv5} w6={pv6} w7={pv7} w8={pv8}
+ u1={pu1} u2={pu2} u3={pu3} u4={pu4} u5={pu5} u6={pu6} u7={pu7} u8={pu8}
+ n1={pn1} n2={pn2} n3={pn3} n4={pn4} n5={pn5} n6={pn6} n7={pn7} n8={pn8}
+ x1={px1} x2={px2} x3={px3} x4={px4} x5={px5} x6={px6} x7={px7} x8={px8}
+ y1={py1} y2={py2} y3={py3} y4={py4} y5={py5} y6={py6} y7={py7} y8={py8}
+ t1={pt1} t2={pt2} t3={pt3} t4={pt4} t5={pt5} t6={pt6} t7={pt7} t8={pt8}
+ s1={ps1} s2={ps2} s3={ps3} s4={ps4} s5={ps5} s6={ps6} s7={ps7} s8={ps8}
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

* dll_ctrl, co-simulated through Verilator, its outputs cosimdelay after the input
* change that caused them (d_cosim's own default of 1 ns)
.param cosimdelay=1n
.model controller d_cosim simulation="@CONTROLLER@" delay={cosimdelay}

* INWIN while the selected feedback lies between the window's edges about REFCLK.
* Each loop has its own edges, so REFCLK is delayed by the late edge and the feedback
* by the early edge before the selection, and every path passes the same two gates.
.subckt lock_monitor refclk lclk lclkb lsel inwin
.model late1 d_buffer(rise_delay={window_late_lclk} fall_delay={window_late_lclk} input_load=1f)
.model late2 d_buffer(rise_delay={window_late_lclkb} fall_delay={window_late_lclkb} input_load=1f)
.model early1 d_buffer(rise_delay={-window_early_lclk} fall_delay={-window_early_lclk} input_load=1f)
.model early2 d_buffer(rise_delay={-window_early_lclkb} fall_delay={-window_early_lclkb} input_load=1f)
aone one hi
azero zero lo
alselb lsel lselb inv

* feedback
apick1 [lclk lselb] pick1 and
apick2 [lclkb lsel] pick2 and
afeedback [pick1 pick2] feedback or

* feedback after the early edge
alclklate lclk lclklate early1
alclkblate lclkb lclkblate early2
apicklate1 [lclklate lselb] picklate1 and
apicklate2 [lclkblate lsel] picklate2 and
afeedbacklate [picklate1 picklate2] feedbacklate or

* REFCLK, and REFCLK after the late edge
aref1 [refclk one] ref1 and
aref2 [ref1 zero] ref2 or
areflate1 refclk reflate1 late1
areflate2 refclk reflate2 late2
apickref1 [reflate1 lselb] pickref1 and
apickref2 [reflate2 lsel] pickref2 and
areflate [pickref1 pickref2] reflate or

anotlate feedback reflate null null notlate null dff
aearly feedbacklate ref2 null null null notearly dff
ainwin [notlate notearly] inwin and
.ends lock_monitor

* EARLY when DOUT is already high at REFCLK's rise plus the balance, so with a
* positive balance a DOUT up to that much late still reads early
.subckt skew_sampler dout refclk early
.model refdelay d_buffer(rise_delay={tgate+max(balance, 0)} fall_delay={tgate+max(balance, 0)} input_load=1f)
.model doutdelay d_buffer(rise_delay={tgate+max(-balance, 0)} fall_delay={tgate+max(-balance, 0)} input_load=1f)
arefdelay refclk reflate refdelay
adoutdelay dout doutlate doutdelay
asample doutlate reflate null null early null dff
.ends skew_sampler

* IRESET while RSTN is low, the clock is missing or VBP lies outside the window, and
* until the 16th clock rise after the last of them has ended, then released on the
* second falling clock edge, as the transistor block's counter and release flops do.
* A stopped clock is found by sixteen taps over the detection time, which are all high
* only once the clock has held its level that long. Each step is shorter than any clock
* phase, because an inertial buffer of the whole time once passed a running clock's
* pulse in a loop run.
.subckt reset_controller rstn ckfree vbp ireset
.model high_step d_buffer(rise_delay={detect_high/16} fall_delay={detect_high/16} input_load=1f)
.model low_step d_buffer(rise_delay={detect_low/16} fall_delay={detect_low/16} input_load=1f)
.model over_ceiling adc_bridge(in_low={vbp_ceiling} in_high={vbp_ceiling} rise_delay=1f fall_delay=1f)
.model over_floor adc_bridge(in_low={vbp_floor} in_high={vbp_floor} rise_delay=1f fall_delay=1f)
aone one hi
arstnb rstn rstnb inv
ackfreeb ckfree ckfreeb inv

* clock stopped high
ahigh1 ckfree high1 high_step
ahigh2 high1 high2 high_step
ahigh3 high2 high3 high_step
ahigh4 high3 high4 high_step
ahigh5 high4 high5 high_step
ahigh6 high5 high6 high_step
ahigh7 high6 high7 high_step
ahigh8 high7 high8 high_step
ahigh9 high8 high9 high_step
ahigh10 high9 high10 high_step
ahigh11 high10 high11 high_step
ahigh12 high11 high12 high_step
ahigh13 high12 high13 high_step
ahigh14 high13 high14 high_step
ahigh15 high14 high15 high_step
ahigh16 high15 high16 high_step
ahigh [ckfree high1 high2 high3 high4 high5 high6 high7 high8 high9 high10 high11
+ high12 high13 high14 high15 high16] high and

* clock stopped low
alow1 ckfreeb low1 low_step
alow2 low1 low2 low_step
alow3 low2 low3 low_step
alow4 low3 low4 low_step
alow5 low4 low5 low_step
alow6 low5 low6 low_step
alow7 low6 low7 low_step
alow8 low7 low8 low_step
alow9 low8 low9 low_step
alow10 low9 low10 low_step
alow11 low10 low11 low_step
alow12 low11 low12 low_step
alow13 low12 low13 low_step
alow14 low13 low14 low_step
alow15 low14 low15 low_step
alow16 low15 low16 low_step
alow [ckfreeb low1 low2 low3 low4 low5 low6 low7 low8 low9 low10 low11
+ low12 low13 low14 low15 low16] low and

* VBP window
aceiling [vbp] [above] over_ceiling
afloor [vbp] [inside_floor] over_floor
abelow inside_floor below inv
aclear [rstnb high low above below] clear or

* hold counter, stopped once full
agate [ckfree fullb] count_clock and
acount0 count0b count_clock null clear count0 count0b dff
acount1 count1b count0b null clear count1 count1b dff
acount2 count2b count1b null clear count2 count2b dff
acount3 count3b count2b null clear count3 count3b dff
afull one count3b null clear full fullb dff

* release on falling edges
arelease1 one ckfreeb null fullb release1 null dff
arelease2 release1 ckfreeb null fullb release2 ireset dff
.ends reset_controller

* REFCLK leaves tref after the line's input, in four steps, each shorter than a
* half period
.subckt clock_buffer ckfree ireset iclk iclkb refclk
.model refpath d_buffer(rise_delay={max(tref/4, 1p)} fall_delay={max(tref/4, 1p)} input_load=1f)
arun ireset run inv
aiclk [ckfree run] iclk and
aiclkb [ckfree run] iclkb nand
arefclk [ckfree run] ref0 and
aref1 ref0 ref1 refpath
aref2 ref1 ref2 refpath
aref3 ref2 ref3 refpath
aref4 ref3 refclk refpath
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
* comparison starts from feedback and can only raise VBP. It arms on UP's own
* rise, because an FB edge 10 ps after EN once set the arm while UP's clear,
* one gate later, still held UP, and the loop then ran down on DN alone.
.subckt phase_detector en ref fb up dn
.model clear d_and(rise_delay={treset} fall_delay={tgate} input_load=1f)
aone one hi
aenb en enb inv
aarm one up null enb arm armb dff
aup one fb null upclear up null dff
adn one ref null dnclear dn null dff
aclear [up dn] reset clear
aupclear [enb reset] upclear or
adnclear [armb reset] dnclear or
.ends phase_detector

* supply, input clock, RST_N, calibration start and fuses
vdd vdd 0 {vdd}
* The first source stops after step_cycles pulses and the second takes over
* phase_step later, so the input steps late without a PWL table.
* Its edges are 2 ps, because the adc_bridge below passes a crossing only at a time
* point, and on 60 ps edges a phase step moved REFCLK by 6 ps less than the step.
vclk clkrun 0 pulse(0 {vdd} {period/4} 2p 2p {duty*period-2p} {period} {step_cycles})
vclk_step clkin clkrun pulse(0 {vdd} {period/4+step_cycles*period+phase_step} 2p 2p {duty*period-2p} {period})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+60p} {vdd})
ikick 0 vbp pwl(0 0 {period/4+step_cycles*period+phase_step} 0
+ {period/4+step_cycles*period+phase_step+50p} {kick_charge/kick_width}
+ {period/4+step_cycles*period+phase_step+kick_width} {kick_charge/kick_width}
+ {period/4+step_cycles*period+phase_step+kick_width+50p} 0)
vcal cal_start 0 pwl(0 0 {tcal} 0 {tcal+60p} {calibrate*vdd})
vfuse fuse_valid 0 {fuse*vdd}
vfuse5 fuse5 0 {floor(code/32)*vdd}
vfuse4 fuse4 0 {(floor(code/16)-2*floor(code/32))*vdd}
vfuse3 fuse3 0 {(floor(code/8)-2*floor(code/16))*vdd}
vfuse2 fuse2 0 {(floor(code/4)-2*floor(code/8))*vdd}
vfuse1 fuse1 0 {(floor(code/2)-2*floor(code/4))*vdd}
vfuse0 fuse0 0 {(code-2*floor(code/2))*vdd}
ainputs [clkin rst_n cal_start fuse_valid fuse5 fuse4 fuse3 fuse2 fuse1 fuse0]
+ [d_ckfree d_rst_n d_cal d_fuse_valid d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] todigital
aenable d_en hi

* reset, start-up and controller
xdivider d_ckfree d_rst_n d_clk clock_divider
acontroller [d_rst_n d_clk d_en d_cal d_inwin d_early d_lsel d_ireset
+ d_fuse_valid d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_rstn d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_locked d_lol d_done d_oor] controller
xreset d_rstn d_ckfree vbp d_ireset reset_controller
xbuffer d_ckfree d_ireset d_iclk d_iclkb d_refclk clock_buffer
abuffer [d_iclk d_iclkb d_refclk d_ireset d_rstn d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_locked d_lol d_done d_oor]
+ [iclk iclkb refclk ireset rstn t5 t4 t3 t2 t1 t0 locked lol done oor] toanalog

* line, amplifier, replica and the output path
nline iclk iclkb vbp lsel t5 t4 t3 t2 t1 t0 lclk lclkb dout vdd 0 line

* selection and detectors
afeedback [lclk lclkb] [d_lclk d_lclkb] todigital
aref d_refclk d_ref halfedge
xselector d_ireset d_ref d_lclkb d_lsel d_en1 d_en2 loop_selector
xdetector1 d_en1 d_ref d_lclk d_up1 d_dn1 phase_detector
xdetector2 d_en2 d_ref d_lclkb d_up2 d_dn2 phase_detector

* status
aoutput [dout] [d_dout] todigital
xmonitor d_ref d_lclk d_lclkb d_lsel d_inwin lock_monitor
xsampler d_dout d_ref d_early skew_sampler

* End of the run, two controller clocks after LOCKED or six after CAL_DONE. The lock
* verdict reads the last 20 reference edges, which LOCKED's 16 clocks in the window
* already cover, and the residual skew reads 20 edges after CAL_DONE.
vcalmode calmode 0 {calibrate*vdd}
vrestartmode restartmode 0 {restart*vdd}
acalmode [calmode restartmode] [d_calmode d_restartmode] todigital
acalb d_calmode calb inv
arestartb d_restartmode restartb inv
aseen d_en d_locked null null lock_seen null dff
astopped lock_seen d_ireset null null stopped null dff
afresh [restartb stopped] fresh or
afinishlock [d_locked calb fresh] finish_lock and
afinishcal [d_done d_calmode] finish_cal and
afinishnow [finish_lock finish_cal] d_finish_now or
afinish1 d_finish_now d_clk null null finish1 null dff
afinish2 finish1 d_clk null null finish2 null dff
afinish3 finish2 d_clk null null finish3 null dff
afinish4 finish3 d_clk null null finish4 null dff
afinish5 finish4 d_clk null null finish5 null dff
afinish6 finish5 d_clk null null finish6 null dff
afinishshort [finish2 calb] finish_short and
afinishlong [finish6 d_calmode] finish_long and
afinishany [finish_short finish_long] finish_any or
afinish [finish_any] [finish] toanalog

* pump and filter
apump [d_up1 d_dn1 d_up2 d_dn2 d_lsel] [up1 dn1 up2 dn2 lsel] topump
npump up1 dn1 up2 dn2 ireset vbp vdd 0 pump

* only what the control block reads is kept
.save v(refclk) v(lclk) v(lclkb) v(dout) v(vbp) v(finish) v(rst_n) v(rstn) v(ireset)
+ v(locked) v(lol) v(done) v(oor) v(lsel) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
if early > 0
  stop when v(finish) > $&half
end
tran $&tmax $&tstop 0 $&tmax

* status as single values, each -1 where its edge never came, at the run's last
* time point but one, where a measure still finds the waveform
let stop = time[length(time) - 2]
let rst_n_at = -1
meas tran rst_n_at when v(rst_n)=$&half rise=1
echo "rst_n_at = $&rst_n_at"
let rstn_at = -1
meas tran rstn_at when v(rstn)=$&half rise=1
echo "rstn_at = $&rstn_at"
let locked_at = -1
meas tran locked_at when v(locked)=$&half rise=1
echo "locked_at = $&locked_at"
let done_at = -1
meas tran done_at when v(done)=$&half rise=1
echo "done_at = $&done_at"
let ireset_at = -1
meas tran ireset_at when v(ireset)=$&half fall=1
echo "ireset_at = $&ireset_at"
* IRESET from the pause after the first source's last pulse, its release and the
* next LOCKED after the second source has started
let ireset_pause_at = -1
meas tran ireset_pause_at when v(ireset)=$&half rise=1 td=$&last_pulse
echo "ireset_pause_at = $&ireset_pause_at"
let ireset_back_at = -1
if ireset_pause_at > 0
  meas tran ireset_back_at when v(ireset)=$&half fall=1 td=$&ireset_pause_at
end
echo "ireset_back_at = $&ireset_back_at"
let relocked_at = -1
meas tran relocked_at when v(locked)=$&half rise=1 td=$&second_source
echo "relocked_at = $&relocked_at"
let vbp_kick_peak = -1
if kick_end < stop
  meas tran vbp_kick_peak max v(vbp) from=$&second_source to=$&kick_end
end
echo "vbp_kick_peak = $&vbp_kick_peak"
meas tran lol_end find v(lol) at=$&stop
echo "lol_end = $&lol_end"
meas tran lsel_end find v(lsel) at=$&stop
echo "lsel_end = $&lsel_end"
meas tran vbp_end find v(vbp) at=$&stop
echo "vbp_end = $&vbp_end"
meas tran locked_end find v(locked) at=$&stop
echo "locked_end = $&locked_end"
meas tran done_end find v(done) at=$&stop
echo "done_end = $&done_end"
meas tran oor_end find v(oor) at=$&stop
echo "oor_end = $&oor_end"
meas tran t5_end find v(t5) at=$&stop
echo "t5_end = $&t5_end"
meas tran t4_end find v(t4) at=$&stop
echo "t4_end = $&t4_end"
meas tran t3_end find v(t3) at=$&stop
echo "t3_end = $&t3_end"
meas tran t2_end find v(t2) at=$&stop
echo "t2_end = $&t2_end"
meas tran t1_end find v(t1) at=$&stop
echo "t1_end = $&t1_end"
meas tran t0_end find v(t0) at=$&stop
echo "t0_end = $&t0_end"

* waveforms
set wr_singlescale
set wr_vecnames
if compact > 0
  if lsel_end > half
    if calibrate > 0
      wrdata loop.txt v(refclk) v(lclkb) v(dout)
    else
      wrdata loop.txt v(refclk) v(lclkb)
    end
  else
    if calibrate > 0
      wrdata loop.txt v(refclk) v(lclk) v(dout)
    else
      wrdata loop.txt v(refclk) v(lclk)
    end
  end
else
  wrdata loop.txt v(refclk) v(lclk) v(lclkb) v(dout) v(vbp)
end
.endc

.end
