loop filter preset settling and hold droop

.param resetlevel={vdd} vbpstart=0.85
.options method=trap

vdd vdd 0 {vdd}

* ireset through 50 ohm, released at 200 ns
* the reset lasts far beyond the 16 input cycles of the reset controller, so a preset that is
* too slow still prints its settling time and fails its row rather than printing none
vreset resetsource 0 pulse(0 {resetlevel} 0 60p 60p 200n 400n)
rreset resetsource ireset 50
cwreset ireset 0 40f $ estimated wire to buffer, selector and filter

xfilter vbp ireset vdd 0 loop_filter

* vbp loads at rest: line, idle pump, selector guard cell and wire
vclkp clkp 0 {vdd-0.45}
vclkn clkn 0 {vdd}
xline clkp clkn linep linen vbp vbn vdd 0 vcdl
xpump 0 0 0 0 vbp vbn vdd 0 charge_pump
xguard 0 vdd guardp guardn vbp vbn vdd 0 delay_cell $ stand-in for the selector guard cell
cwvbp vbp 0 40f $ estimated shielded control line
cwvbn vbn 0 40f $ estimated shielded control line
cwp linep 0 20f $ stand-in for the amplifier inputs and wire
cwn linen 0 20f $ stand-in for the amplifier inputs and wire

.ic v(vbp)={vbpstart}

.control
tran 20p 240n 0 20p
meas tran vbp0 find v(vbp) at=199n
let level = vbp0 + 0.01
meas tran tsettle when v(vbp)=$&level fall=1
meas tran vbprelease find v(vbp) at=240n
let settle_ns = tsettle*1e9
let vbp0_v = vbp0
let release_mv = 1000*(vbprelease - vbp0)
echo "vbp0_v = $&vbp0_v"
echo "settle_ns = $&settle_ns"
echo "release_step_mv = $&release_mv"

* hold from mid range with ireset low
alterparam resetlevel = 0
alterparam vbpstart = 0.6
reset
tran 1n 1.01u 0 1n
meas tran vstart find v(vbp) at=10n
meas tran vend find v(vbp) at=1.01u
let droop = 1000*(vstart - vend)
echo "droop_mv_per_us = $&droop"
.endc
.end
