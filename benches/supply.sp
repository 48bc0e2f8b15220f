line delay against a step on its own supply, VBP held by the loop filter

.include header.spice
.include stdcells.spice
.include cells.spice
@FILTER@
@AMPLIFIER@

.param per=@PERIOD@ vbplock=@LEVEL@ step=@STEP@ stepat=@STEPAT@ edge=@EDGE@
.csparam cper={per}
.csparam cstop=@STOP@
.csparam cpoints=@POINTS@
.csparam cmaxstep=@MAXSTEP@
.options method=trap

* line supply through package, bond and grid, with the decoupling next to the line
* The source steps in 1 ns, so the line sees the step through the same network as its own
* current. With 40 pF the network rings at 0.8 GHz and decays in 1.7 ns, well inside the
* twelve periods that the line is given to settle.
vsupply supply 0 pwl(0 {vdd} {stepat} {vdd} {stepat+edge} {vdd+step})
rpackage supply package 0.2 $ package plane and pin
lbond package pad 1n $ bond wire
rgrid pad vdd 1 $ on-chip grid from the pad to the line
xdecap1 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap2 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap3 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap4 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap5 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap6 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap7 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF
xdecap8 vdd 0 cap_cmim w=58u l=58u $ eight 5 pF plates make 40 pF

* iclk pair at the clock buffer's cml levels through 50 ohm
* The levels hang from the line's own supply node, because the buffer's load resistors return
* to the same vdd and a supply step moves the input's common mode with it.
vclkp vdd clkp pulse(0.45 0 0 60p 60p {per/2-60p} {per})
vclkn vdd clkn pulse(0 0.45 0 60p 60p {per/2-60p} {per})
rclkp clkp inp 50
rclkn clkn inn 50
cwiclk inp 0 20f $ estimated wire, 100 um to the first cell
cwiclkb inn 0 20f $ estimated wire, 100 um to the first cell

* line, filter with no pump and its idle reset input
xline inp inn linep linen vbp vbn vdd 0 vcdl
xfilter vbp 0 vdd 0 loop_filter
cwvbp vbp 0 40f $ estimated shielded control line
cwvbn vbn 0 40f $ estimated shielded control line
.ic v(vbp)={vbplock}

* swing amplifiers on their own supply, so the step reaches the line alone
vamplifier vdda 0 {vdd}
xamp linep linen dclk vdda 0 swing_amplifier
xampb linen linep dclkb vdda 0 swing_amplifier
cwp linep 0 10f $ estimated wire to the amplifiers
cwn linen 0 10f $ estimated wire to the amplifiers
cwdclk dclk 0 60f $ stand-in for mux and replica inputs with 150 um of wire
cwdclkb dclkb 0 60f $ stand-in for mux and replica inputs with 150 um of wire

.control
let tstep = cmaxstep
let tstop = cstop
let points = cpoints
stop after $&points
tran $&tstep $&tstop 0 $&tstep
let input = v(inp) - v(inn)
let output = v(linep) - v(linen)
let supply = v(vdd)
let control = v(vbp)
let tail = v(vbn)
set wr_singlescale
set wr_vecnames
wrdata supply.wave input output supply control tail
.endc
.end
