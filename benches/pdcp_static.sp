* pdcp_static: charge pump currents over the VBP window, their settling and the floor's pull-down
.include header.spice
.include stdcells.spice
.include cells.spice

.param vstatic=0.6 vstep=0
.options method=trap

* supplies
vaux vdd_aux 0 {vdd}
vpump vdd_pump 0 {vdd}
vguard vdd_guard 0 {vdd} $ the guard cell's own supply, whose current is one cell's tail

* static pump currents and their settling
* vforce is the line's VBP here. It steps by vstep at 2 ns, and the line's
* replica bias carries the step to the pumps through VBN.
vforce force 0 dc {vstatic} pwl(0 {vstatic} 2n {vstatic} 2.1n {vstatic+vstep})
vqup force up_out 0
vqdn force dn_out 0

* line held static at cml levels, with the guard cell and wire on VBN as in the core
vlinep linep_src 0 {vdd}
vlinen linen_src 0 {vdd-0.45}
rlinep linep_src line_inp 50
rlinen linen_src line_inn 50
xline_aux line_inp line_inn line_outp line_outn force vbn_aux vdd_aux 0 vcdl
xguard 0 vdd_guard guardp guardn force vbn_aux vdd_guard 0 delay_cell $ stand-in for the selector guard cell
cw_vbn vbn_aux 0 40f
cw_linep line_outp 0 20f $ stand-in for the amplifier inputs and wire
cw_linen line_outn 0 20f $ stand-in for the amplifier inputs and wire

* static pumps
x6 ON vdd_aux 0 sg13g2_tiehi $ static UP or DN
xup ON 0 0 0 up_out vbn_aux vdd_aux 0 charge_pump
xdn 0 ON 0 0 dn_out vbn_aux vdd_aux 0 charge_pump

* idle pump on a supply of its own, as it sits between pulses in lock
vqidle force idle_out 0
xidle 0 0 0 0 idle_out vbn_aux vdd_pump 0 charge_pump

* floor current with a stale VBN
* VBN is held at 0.2 V, where the cell tail copies carry almost nothing.
vstale vbn_stale 0 0.2
vqup_floor force up_floor 0
vqdn_floor force dn_floor 0
xup_floor ON 0 0 0 up_floor vbn_stale vdd_aux 0 charge_pump
xdn_floor 0 ON 0 0 dn_floor vbn_stale vdd_aux 0 charge_pump
xdn_pull 0 ON 0 0 pull_out vbn_stale vdd_aux 0 charge_pump
vqpull pull_out PULL 0
x8 PRESET_OFF_AUX vdd_aux 0 sg13g2_tielo $ filter preset held off
xfilter_pull PULL PRESET_OFF_AUX vdd_aux 0 loop_filter
.ic v(PULL)=1.0

.save v(pull) i(vqup) i(vqdn) i(vqup_floor) i(vqdn_floor) i(vpump) i(vqpull)
.save i(vguard)

.control
set noaskquit

* window points
setplot const
let vbp_floor = @VBP_FLOOR@
let vbp_ceiling = @VBP_CEILING@
let points = 7
let levels = vector(points)
let point = 0
while point < points
  let levels[point] = vbp_floor + point*(vbp_ceiling - vbp_floor)/(points - 1)
  let point = point + 1
end
echo "vbp_floor = $&vbp_floor"
echo "vbp_ceiling = $&vbp_ceiling"

* static currents over the window, with the cell current of the replica
let point = 0
while point < points
  set index = "$&point"
  let volts = levels[point]
  alterparam vstatic = $&volts
  reset
  op
  let up_ua = -i(vqup)*1e6
  let dn_ua = i(vqdn)*1e6
  let up_floor_ua = -i(vqup_floor)*1e6
  let dn_floor_ua = i(vqdn_floor)*1e6
  * the guard cell, held static, passes its whole tail current
  let icell_ua = -i(vguard)*1e6
  let mismatch_pct = 200*(up_ua - dn_ua)/(up_ua + dn_ua)
  let icp_ratio = (up_ua + dn_ua)/2/icell_ua
  let pump_ua = -i(vpump)*1e6
  let pump_ratio = pump_ua/icell_ua
  echo "vbp_$index = $&const.volts"
  echo "up_ua_$index = $&up_ua"
  echo "dn_ua_$index = $&dn_ua"
  echo "icell_ua_$index = $&icell_ua"
  echo "icp_ratio_$index = $&icp_ratio"
  echo "mismatch_pct_$index = $&mismatch_pct"
  echo "pump_ua_$index = $&pump_ua"
  echo "pump_ratio_$index = $&pump_ratio"
  echo "up_floor_ua_$index = $&up_floor_ua"
  echo "dn_floor_ua_$index = $&dn_floor_ua"
  setplot const
  let point = point + 1
end
alterparam vstatic = 0.6

* pump settling after a 20 mV VBP step, and DN pulling VBP from 1.0 V
* Nothing switches in this run, so it takes 0.5 ns steps and lasts long
* enough for the references' 26 ns filter to settle well inside 1 %.
alterparam vstep = 0.02
reset
tran 0.1n 250n 0 0.5n
let iup = -i(vqup)
let idn = i(vqdn)
let icell = -i(vguard)
meas tran up_final avg iup from=240n to=250n
meas tran dn_final avg idn from=240n to=250n
meas tran cell_final avg icell from=240n to=250n
let up_error = abs(iup - up_final) - 0.01*abs(up_final)
let dn_error = abs(idn - dn_final) - 0.01*abs(dn_final)
let cell_error = abs(icell - cell_final) - 0.01*abs(cell_final)
meas tran up_settled when up_error=0 cross=last
meas tran dn_settled when dn_error=0 cross=last
meas tran cell_settled when cell_error=0 cross=last
if up_settled > 2n & dn_settled > 2n & cell_settled > 2n
  let settle_ns = (max(up_settled, dn_settled) - 2n)*1e9
  let settle_cell_ns = (cell_settled - 2n)*1e9
  echo "settle_ns = $&settle_ns"
  echo "settle_cell_ns = $&settle_cell_ns"
else
  echo "pump current did not leave and re-enter the 1 % band"
end
meas tran pull_start find v(pull) at=10n
meas tran pull_end find v(pull) at=60n
meas tran pull_current avg i(vqpull) from=10n to=60n
let pull_mv = (pull_start - pull_end)*1e3
let pull_ua = -pull_current*1e6
echo "pull_start_v = $&pull_start"
echo "pull_mv = $&pull_mv"
echo "pull_ua = $&pull_ua"
.endc
.end
