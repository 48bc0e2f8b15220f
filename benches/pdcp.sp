* pdcp: phase detector and charge pump, net charge against input offset over the VBP window
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.876n offset=0 tenable=0.2n tstart=0.6n vbphold=0.6 fbperiod=1.876n
.param tedge=60p
.options method=trap

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}

* clock drivers
* Copies of the REFCLK driver in clock_buffer and of the LCLK driver in replica_delay,
* each behind its first stage. The detector's error follows the difference between the
* REFCLK and LCLK edge rates (about 0.45 ps per ps at tt), so kit inverters here, which
* gave 80 and 99 ps edges against 55 and 41 ps in the loop, read about 20 ps off the closed loop.
.subckt clock_driver IN OUT VDD VSS
x1 GATED IN VDD VSS sg13g2_inv_1 $ stands in for the reference gate
XM1 FIRST GATED VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ as the first stage in clock_buffer
XM2 FIRST GATED VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ as the first stage in clock_buffer
XM3 OUT FIRST VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ as the REFCLK driver
XM4 OUT FIRST VDD VDD sg13_lv_pmos w=10u l=0.13u ng=6 $ as the REFCLK driver
.ends clock_driver

* reference and feedback clocks, 50 ohm into the drivers
* offset > 0 moves FB ahead of REF
vref ref_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
rref ref_src ref_in 50
x1 ref_in REF vdd_drv 0 clock_driver
vfb fb_src 0 pulse({vdd} 0 {tstart-offset} {tedge} {tedge} {fbperiod/2-tedge} {fbperiod})
rfb fb_src fb_in 50
x2 fb_in FB vdd_drv 0 clock_driver
xcfb FB 0 cap_cmim w=4.4u l=4.4u $ load match inside replica_delay
vfbb fbb_src 0 pulse(0 {vdd} {tstart-offset} {tedge} {tedge} {period/2-tedge} {period})
rfbb fbb_src fbb_in 50
x3 fbb_in FBB vdd_drv 0 clock_driver
xcfbb FBB 0 cap_cmim w=4.4u l=4.4u $ load match inside replica_delay

* clock inputs of the other blocks on these nets, as in dll_core
xrefsel1 refsel1 REF 0 vdd_drv 0 sg13g2_nor2_1 $ selector race clock
xrefsel2 refsel2 REF 0 vdd_drv 0 sg13g2_nor2_1 $ selector counter clock
xrefmon refmon REF vdd_drv vdd_drv 0 sg13g2_nand2_1 $ monitor reference input
xrefsample REF 0 0 refsample vdd_drv 0 sense_latch $ sampler clock
xfbsel fbsel FB 0 vdd_drv 0 sg13g2_nor2_2 $ selector input
xfbmon fbmon FB vdd_drv vdd_drv 0 sg13g2_nand2_1 $ monitor feedback input
xfbbsel fbbsel FBB 0 vdd_drv 0 sg13g2_nor2_2 $ selector input
xfbbmon fbbmon FBB vdd_drv vdd_drv 0 sg13g2_nand2_1 $ monitor feedback input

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

* filter and hold
vq PUMP VBP 0
x7 PRESET_OFF vdd_dut 0 sg13g2_tielo $ filter preset held off
xfilter VBP PRESET_OFF vdd_dut 0 loop_filter
cw_vbp VBP 0 40f
rhold VBP hold 100k
vhold hold 0 {vbphold}

* line held static at cml levels, its replica bias drives VBN
* VBN carries the line, a guard cell and its wire as in the core, because
* with the pump alone on it the replica bias ran in a limit cycle.
vlinep linep_src 0 {vdd}
vlinen linen_src 0 {vdd-0.45}
rlinep linep_src line_inp 50
rlinen linen_src line_inn 50
xline line_inp line_inn line_outp line_outn VBP VBN vdd_drv 0 vcdl
xguard 0 vdd_drv guardp guardn VBP VBN vdd_drv 0 delay_cell $ stand-in for the selector guard cell
cw_vbn VBN 0 40f
cw_linep line_outp 0 20f $ stand-in for the amplifier inputs and wire
cw_linen line_outn 0 20f $ stand-in for the amplifier inputs and wire

.save v(ref) v(fb) v(en) v(up1) v(dn1) v(up2) v(dn2) v(vdd_dut) i(vq) i(vdut)

.control
set noaskquit

* supply and window points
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

* net charge against offset over the window, 533 MHz, in the charge runs
if @CHARGE@
* At the first level two runs 40 ps apart give the slope and a third at the estimated
* zero gives the crossing. Each later level starts at the last level's crossing and
* steps by the last slope, at least 4 ps, and its crossing is the secant of its own
* two runs, with a third run if the crossing lies over 2 ps from both. The levels'
* crossings lie up to about 4 ps apart, so a later level needs two runs in place of
* three. Against the 40 ps wide slope at every level the crossings moved by at most 0.55 ps
* (ff, top of the window, where the charge bends most) and the worst by 0.24 ps.
* Offsets are read at the detector inputs, after the drivers.
* These runs step at 10 ps. At 20 ps the net charge was off by up to 0.8 fC
* against a 2 ps step, tens of picoseconds at the top of the ff window, where
* the pump current is smallest.
setplot const
let worst_err = 0
let errors_found = 0
let probes = vector(4)
let offsets = vector(4)
let charges = vector(4)
let guess = 0
let last_slope = 0
let point = 0
while point < points
  set index = "$&point"
  let volts = levels[point]
  alterparam vbphold = $&volts
  let probes[0] = guess
  if point = 0
    let probes[0] = -20e-12
  end
  let slope = 0
  let level_err = 0
  let searching = 1
  let run = 0
  while searching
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
    let next = run + 1
    let this_offset = offsets[run]
    let this_charge = charges[run]
    if point = 0
      if run = 0
        let probes[1] = 20e-12
      end
      if run = 1
        let slope = (charges[1] - charges[0])/(offsets[1] - offsets[0])
        let probes[2] = probes[0] - charges[0]/slope*1e-12
      end
      if run = 2
        let level_err = offsets[2] - charges[2]/slope
        let searching = 0
      end
    else
      if run = 0
        let step = -this_charge/last_slope
        if abs(step) < 4
          let step = 4
          if this_charge > 0
            let step = -4
          end
        end
        if abs(step) > 20
          let step = 20*step/abs(step)
        end
        let probes[1] = probes[0] + step*1e-12
      else
        let before = run - 1
        let last_offset = offsets[before]
        let last_charge = charges[before]
        let slope = (this_charge - last_charge)/(this_offset - last_offset)
        let searching = 0
        if slope > 0
          let level_err = this_offset - this_charge/slope
          if abs(level_err - this_offset) > 2 & abs(level_err - last_offset) > 2 & run < 3
            let probes[next] = probes[run] + (level_err - this_offset)*1e-12
            let searching = 1
          end
        end
      end
    end
    let run = next
  end
  if slope > 0
    echo "static_err_ps_$index = $&level_err"
    echo "gain_fc_per_ps_$index = $&slope"
    echo "charge_runs_$index = $&run"
    if abs(level_err) > abs(worst_err)
      let worst_err = level_err
    end
    let errors_found = errors_found + 1
    let last = run - 1
    let guess = probes[last] + (level_err - offsets[last])*1e-12
    let last_slope = slope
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
end

* net charge at set offsets and levels, in the model's fit
* The charge per picosecond of offset on either side of zero is the pump's current as the
* loop sees it, which the static currents underrate.
if @GAINS@
setplot const
let level = 0
foreach volts @GAIN_LEVELS@
  alterparam vbphold = $volts
  let point = 0
  foreach shift @GAIN_OFFSETS@
    let tag = 10*level + point
    set slot = "$&tag"
    alterparam offset = $shift
    reset
    tran 10p 5.5n 0 10p
    meas tran tref when v(ref)=$vhalf rise=3
    meas tran tfb when v(fb)=$vhalf rise=3
    let ta = tref - 0.938e-9
    let tb = ta + 1.876e-9
    meas tran qsum integ i(vq) from=$&ta to=$&tb
    let offset_ps = (tref - tfb)*1e12
    let charge_fc = qsum*1e15
    echo "gain_offset_ps_$slot = $&offset_ps"
    echo "gain_charge_fc_$slot = $&charge_fc"
    setplot const
    let point = point + 1
  end
  let level = level + 1
end
alterparam vbphold = 0.6
alterparam offset = 0
end

* detector and pump checks, in the pump runs
if @CHECKS@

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
tran 20p 8.5n 0 20p
meas tran tp0 when v(ref)=$vhalf rise=3
meas tran tp1 when v(ref)=$vhalf rise=5
meas tran idut avg i(vdut) from=$&tp0 to=$&tp1
let power_uw = -idut*$vsupply*1e6
echo "power_uw = $&power_uw"
end
.endc
.end
