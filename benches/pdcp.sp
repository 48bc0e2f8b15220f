* pdcp: phase detector and charge pump, net charge against input offset over the VBP window
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.876n offset=0 tenable=0.2n tstart=0.6n vbphold=0.6 fbperiod=1.876n
.param vstatic=0.6 vstep=0
.param tedge=60p
.options method=trap

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}
vpump vdd_pump 0 {vdd}

* reference and feedback clocks, 50 ohm into kit inverters
* offset > 0 moves FB ahead of REF
vref ref_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
rref ref_src ref_in 50
x1 REF ref_in vdd_drv 0 sg13g2_inv_4 $ drives REFCLK and its wire
vfb fb_src 0 pulse({vdd} 0 {tstart-offset} {tedge} {tedge} {fbperiod/2-tedge} {fbperiod})
rfb fb_src fb_in 50
x2 FB fb_in vdd_drv 0 sg13g2_inv_2 $ drives LCLK and its wire
vfbb fbb_src 0 pulse(0 {vdd} {tstart-offset} {tedge} {tedge} {period/2-tedge} {period})
rfbb fbb_src fbb_in 50
x3 FBB fbb_in vdd_drv 0 sg13g2_inv_2 $ LCLKB for the held detector

* enable from the selector
ven en_src 0 pulse({vdd} 0 {tenable} {tedge} {tedge} 1 2)
ren en_src en_in 50
x4 EN en_in vdd_drv 0 sg13g2_inv_1 $ like the selector output
x5 EN2 vdd_drv 0 sg13g2_tielo $ deselected loop

* estimated wire loads, as in dll_core
cw_ref REF 0 60f
cw_fb FB 0 40f
cw_fbb FBB 0 40f

* detectors and pump
xpd1 EN REF FB UP1 DN1 vdd_dut 0 phase_detector
xpd2 EN2 REF FBB UP2 DN2 vdd_dut 0 phase_detector
xpump UP1 DN1 UP2 DN2 PUMP VBN vdd_dut 0 charge_pump

* filter and hold, VBN follows VBP through the line's replica bias
vq PUMP VBP 0
x7 PRESET_OFF vdd_dut 0 sg13g2_tielo $ filter preset held off
xfilter VBP PRESET_OFF vdd_dut 0 loop_filter
cw_vbp VBP 0 40f
rhold VBP hold 100k
vhold hold 0 {vbphold}
xbias VBP VBN vdd_drv 0 replica_bias

* static pump currents and their settling, own supply
* vforce is the line's VBP here. It steps by vstep at 2 ns, and the replica
* bias carries the step to the pumps through VBN.
vforce force 0 dc {vstatic} pwl(0 {vstatic} 2n {vstatic} 2.1n {vstatic+vstep})
vqup force up_out 0
vqdn force dn_out 0
xbias_aux force vbn_aux vdd_aux 0 replica_bias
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

.save v(ref) v(fb) v(en) v(up1) v(dn1) v(up2) v(dn2) v(vdd_dut) v(pull) i(vq) i(vdut)
.save i(vqup) i(vqdn) i(vqup_floor) i(vqdn_floor) i(vpump) i(vqpull)
.save @n.xbias_aux.xm4.nsg13_lv_nmos[ids]

.control
set noaskquit

* static currents over the window, with the cell current of the replica
op
let half = v(vdd_dut)/2
set vhalf = "$&half"
let supply = v(vdd_dut)
set vsupply = "$&supply"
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
  let icell_ua = @n.xbias_aux.xm4.nsg13_lv_nmos[ids]*1e6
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
* The clocks are slowed to one edge so that only the bias network moves.
alterparam vstep = 0.02
alterparam period = 1u
alterparam fbperiod = 1u
reset
tran 20p 60n 0 20p
let iup = -i(vqup)
let idn = i(vqdn)
let icell = @n.xbias_aux.xm4.nsg13_lv_nmos[ids]
meas tran up_final avg iup from=56n to=60n
meas tran dn_final avg idn from=56n to=60n
meas tran cell_final avg icell from=56n to=60n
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
alterparam vstep = 0
alterparam period = 1.876n
alterparam fbperiod = 1.876n

* net charge against offset over the window, 533 MHz
* Two runs 40 ps apart give the slope, a third at the estimated zero gives
* the crossing. Offsets are read at the detector inputs, after the drivers.
* These runs step at 10 ps. At 20 ps the net charge was off by up to 0.8 fC
* against a 2 ps step, tens of picoseconds at the top of the ff window, where
* the pump current is smallest.
setplot const
let worst_err = 0
let errors_found = 0
let probes = vector(3)
let offsets = vector(3)
let charges = vector(3)
let point = 0
while point < points
  set index = "$&point"
  let volts = levels[point]
  alterparam vbphold = $&volts
  let probes[0] = -20e-12
  let probes[1] = 20e-12
  let slope = 0
  let run = 0
  while run < 3
    if run = 2
      let probes[2] = probes[0] - charges[0]/slope*1e-12
    end
    set slot = "$&run"
    let shift = probes[run]
    alterparam offset = $&shift
    reset
    tran 10p 5.5n 0 10p
    meas tran tref when v(ref)=$vhalf rise=3
    meas tran tfb when v(fb)=$vhalf rise=3
    let ta = tref - 0.938e-9
    let tb = ta + 1.876e-9
    meas tran qsum integ i(vq) from=$&ta to=$&tb
    let const.offsets[$slot] = (tref - tfb)*1e12
    let const.charges[$slot] = qsum*1e15
    setplot const
    if run = 1
      let slope = (charges[1] - charges[0])/(offsets[1] - offsets[0])
    end
    let run = run + 1
  end
  if slope > 0
    let level_err = offsets[2] - charges[2]/slope
    echo "static_err_ps_$index = $&level_err"
    echo "gain_fc_per_ps_$index = $&slope"
    if abs(level_err) > abs(worst_err)
      let worst_err = level_err
    end
    let errors_found = errors_found + 1
  else
    echo "net charge does not rise with offset at vbp $&volts V"
  end
  let point = point + 1
end
if errors_found = points
  let static_err_ps = worst_err
  echo "static_err_ps = $&static_err_ps"
end
alterparam vbphold = 0.6
alterparam offset = 0

* pulse widths at zero offset, middle of the window
setplot const
let volts = levels[3]
alterparam vbphold = $&volts
reset
tran 20p 5.5n 0 20p
meas tran upwidth trig v(up1) val=$vhalf rise=2 targ v(up1) val=$vhalf fall=2
meas tran dnwidth trig v(dn1) val=$vhalf rise=2 targ v(dn1) val=$vhalf fall=2
let pulse_up_ps = upwidth*1e12
let pulse_dn_ps = dnwidth*1e12
echo "pulse_up_ps = $&pulse_up_ps"
echo "pulse_dn_ps = $&pulse_dn_ps"

* stopped feedback: one FB edge arms the detector, then REF alone
alterparam fbperiod = 1u
reset
tran 20p 9n 0 20p
meas tran tstop_ref when v(ref)=$vhalf rise=4
let tend = tstop_ref + 1.876e-9
meas tran stopped_dn_min min v(dn1) from=$&tstop_ref to=$&tend
meas tran stopped_up_max max v(up1) from=$&tstop_ref to=$&tend
meas tran stopped_q integ i(vq) from=$&tstop_ref to=$&tend
let stopped_fc = stopped_q*1e15
echo "stopped_fc = $&stopped_fc"
let stopped_dn = 0
if stopped_dn_min > $vhalf & stopped_up_max < $vhalf/2 & stopped_fc < 0
  let stopped_dn = 1
end
echo "stopped_dn = $&stopped_dn"
alterparam fbperiod = 1.876n
alterparam vbphold = 0.6

* arming: EN rises, then a REF edge, then FB 400 ps later
alterparam offset = -400p
alterparam tenable = 2.0n
reset
tran 20p 8n 0 20p
meas tran ten when v(en)=$vhalf rise=1
meas tran up_before max v(up1) from=0 to=$&ten
meas tran dn_before max v(dn1) from=0 to=$&ten
meas tran held_up max v(up2)
meas tran held_dn max v(dn2)
meas tran tref_first when v(ref)=$vhalf rise=1 td=$&ten
meas tran tfb_first when v(fb)=$vhalf rise=1 td=$&ten
meas tran tup_first when v(up1)=$vhalf rise=1 td=$&ten
meas tran tdn_first when v(dn1)=$vhalf rise=1 td=$&ten
let quiet = $vhalf/2
let arm_ok = 0
if up_before < quiet & dn_before < quiet & held_up < quiet & held_dn < quiet
  if tref_first < tfb_first & tup_first > tfb_first & tup_first < tdn_first
    let arm_ok = 1
  end
end
echo "arm_ok = $&arm_ok"

* power at 600 MHz near zero error
alterparam period = 1.6667n
alterparam fbperiod = 1.6667n
alterparam offset = 0
alterparam tenable = 0.2n
reset
tran 20p 7.5n 0 20p
meas tran tp0 when v(ref)=$vhalf rise=3
meas tran tp1 when v(ref)=$vhalf rise=5
meas tran idut avg i(vdut) from=$&tp0 to=$&tp1
let power_uw = -idut*$vsupply*1e6
echo "power_uw = $&power_uw"
.endc
.end
