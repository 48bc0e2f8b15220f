replica trim over all 64 codes at one clock rate

.include header.spice
.include stdcells.spice
.include cells.spice

* one period a code at 300 MHz, two at 600 MHz where the trim is still busy at the change
.param per=@PERIOD@ periods=@PERIODS@ shift=@SHIFT@ slot={periods*per}

.csparam cper={per}
.csparam cperiods={periods}
.csparam cshift={shift}

* supplies
vdd vdd 0 {vdd}
vreplica vddr 0 {vdd}

* complementary dclk pair, 50 ohm and 60 ps edges
vclk clk 0 pulse(0 {vdd} {per/2} 60p 60p {per/2-60p} {per})
vclkb clkb 0 pulse({vdd} 0 {per/2} 60p 60p {per/2-60p} {per})
rclk clk dclk 50
rclkb clkb dclkb 50

* code counter, one code a slot, each bit through 1 kohm like a register output
vcode0 code0 0 pulse(0 {vdd} {shift+slot} 100p 100p {slot-100p} {2*slot})
vcode1 code1 0 pulse(0 {vdd} {shift+2*slot} 100p 100p {2*slot-100p} {4*slot})
vcode2 code2 0 pulse(0 {vdd} {shift+4*slot} 100p 100p {4*slot-100p} {8*slot})
vcode3 code3 0 pulse(0 {vdd} {shift+8*slot} 100p 100p {8*slot-100p} {16*slot})
vcode4 code4 0 pulse(0 {vdd} {shift+16*slot} 100p 100p {16*slot-100p} {32*slot})
vcode5 code5 0 pulse(0 {vdd} {shift+32*slot} 100p 100p {32*slot-100p} {64*slot})
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k

xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vddr 0 replica_delay

* lclk fan-out as in dll_core
* inv_2 for the selector input buffer, nand2_1 for the monitor select gate, inv_2 for the
* detector feedback input, plus the 40 fF wire
xselect selectb lclk vdd 0 sg13g2_inv_2
xmonitor monitorb lclk vdd vdd 0 sg13g2_nand2_1
xdetector detectorb lclk vdd 0 sg13g2_inv_2
cw_lclk lclk 0 40f
xselectb selectbb lclkb vdd 0 sg13g2_inv_2
xmonitorb monitorbb lclkb vdd vdd 0 sg13g2_nand2_1
xdetectorb detectorbb lclkb vdd 0 sg13g2_inv_2
cw_lclkb lclkb 0 40f

.options method=trap trtol=1

.control
let per = cper
let periods = cperiods
let shift = cshift
let slot = periods*per
let tstep = per/50
let tstop = 64*slot + shift + 1.5*per
tran $&tstep $&tstop

* last rising dclk edge of each code slot
* at ss the replica is longer than a 600 MHz period, so the lclk edge is searched from
* 0.35 ns after the dclk edge, which is below the shortest replica at ff
set failed = 0
let delay = vector(64)
let k = 0
while k < 64
  let edge = (k + 1)*slot + (1.5 - periods)*per
  let start = edge - 0.25*per
  let settle = edge + 0.35e-9
  let dd = -1
  meas tran dd trig v(dclk) val=0.6 td=$&start rise=1 targ v(lclk) val=0.6 td=$&settle rise=1
  if dd le 0
    set failed = 1
  end
  let delay[k] = dd*1e12
  let k = k + 1
end

* steps and spans
let step = vector(63)
let k = 0
while k < 63
  let step[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let step_max = vecmax(step)
let step_min = vecmin(step)
let up = delay[63] - delay[32]
let down = delay[32] - delay[0]
let code0 = delay[0]
let code32 = delay[32]
let code63 = delay[63]

* replica power over the code 32 slot
let window_start = 32*slot + shift
let window_end = window_start + slot
meas tran ireplica avg i(vreplica) from=$&window_start to=$&window_end
meas tran vreplica_avg avg v(vddr) from=$&window_start to=$&window_end
let milliwatt = -ireplica*vreplica_avg*1e3

if $failed eq 0
  echo code0_ps = $&code0
  echo code32_ps = $&code32
  echo code63_ps = $&code63
  echo step_max_ps = $&step_max
  echo step_min_ps = $&step_min
  echo span_up_ps = $&up
  echo span_down_ps = $&down
  echo replica_mw = $&milliwatt
else
  echo a delay measurement failed, no figures printed
end
.endc

.end
