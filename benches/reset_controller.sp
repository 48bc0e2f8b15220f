reset controller release phase, missing-clock detection and hold

.include header.spice
.include stdcells.spice
.include cells.spice

.options method=trap

* timing
.param per=1.6667n edge=60p duty0=0.53 trstn=9.37n
.param first={floor(trstn/per)+27} short=4 long=21

* vbp steps of the window run, parked beyond the end of the other runs
.param vbpin=0.5 vbphigh=1.0 vbplow=0.15 tw1=1 tw2=2 tstep=1n tout=10n

* each clock segment starts at the level of the pause before it and is stopped in the
* opposite level, so the pauses alternate high and low
.param td0=0.5n
.param r0={td0+first*per+edge/2} a0={r0+duty0*per/2}
.param td1={r0+3n-edge/2}
.param r1={td1+short*per+edge/2} a1={r1+per/4}
.param td2={r1+3n-edge/2}
.param r2={td2+short*per+edge/2} a2={r2+per/4}
.param td3={r2+5n-edge/2}
.param r3={td3+long*per+edge/2} a3={r3+per/4}
.param td4={r3+5n-edge/2}
.param r4={td4+long*per+edge/2} a4={r4+per/4}
.param td5={r4+7n-edge/2}
.param r5={td5+long*per+edge/2} a5={r5+per/4}
.param td6={r5+7n-edge/2}
.param r6={td6+long*per+edge/2} a6={r6+per/4}
.param td7={r6+9n-edge/2}
.param r7={td7+long*per+edge/2} a7={r7+per/4}
.param td8={r7+9n-edge/2}
.param r8={td8+long*per+edge/2} a8={r8+per/4}
.param td9={r8+20n-edge/2}
.param r9={td9+long*per+edge/2} a9={r9+per/4}
.param td10={r9+20n-edge/2}
.param finish={td10+long*per}

.csparam cper={per}
.csparam cvdd={vdd}
.csparam ctrstn={trstn}
.csparam cr0={r0}
.csparam cr1={r1}
.csparam cr2={r2}
.csparam cr3={r3}
.csparam cr4={r4}
.csparam cr5={r5}
.csparam cr6={r6}
.csparam cr7={r7}
.csparam cr8={r8}
.csparam cr9={r9}
.csparam ca0={a0}
.csparam ca1={a1}
.csparam ca2={a2}
.csparam ca3={a3}
.csparam ca4={a4}
.csparam ca5={a5}
.csparam ca6={a6}
.csparam ca7={a7}
.csparam ca8={a8}
.csparam ca9={a9}
.csparam cfinish={finish}
.csparam ctw1={tw1}
.csparam ctw2={tw2}
.csparam ctout={tout}

* clock segments
vp0 p0 0 pulse(0 {vdd} {td0} {edge} {edge} {duty0*per-edge} {per} {first+2})
vp1 p1 0 pulse({vdd} 0 {td1} {edge} {edge} {per/2-edge} {per} {short+2})
vp2 p2 0 pulse(0 {vdd} {td2} {edge} {edge} {per/2-edge} {per} {short+2})
vp3 p3 0 pulse({vdd} 0 {td3} {edge} {edge} {per/2-edge} {per} {long+2})
vp4 p4 0 pulse(0 {vdd} {td4} {edge} {edge} {per/2-edge} {per} {long+2})
vp5 p5 0 pulse({vdd} 0 {td5} {edge} {edge} {per/2-edge} {per} {long+2})
vp6 p6 0 pulse(0 {vdd} {td6} {edge} {edge} {per/2-edge} {per} {long+2})
vp7 p7 0 pulse({vdd} 0 {td7} {edge} {edge} {per/2-edge} {per} {long+2})
vp8 p8 0 pulse(0 {vdd} {td8} {edge} {edge} {per/2-edge} {per} {long+2})
vp9 p9 0 pulse({vdd} 0 {td9} {edge} {edge} {per/2-edge} {per} {long+2})
vp10 p10 0 pulse(0 {vdd} {td10} {edge} {edge} {per/2-edge} {per})

* the source is the complement of the wanted CKFREE because the driver inverts it, and every
* switch between segments falls inside a held level where both sides are equal
bclock source 0 v = {vdd} - (
+ time < {a0} ? v(p0) : time < {td1-50p} ? {vdd} :
+ time < {a1} ? v(p1) : time < {td2-50p} ? 0 :
+ time < {a2} ? v(p2) : time < {td3-50p} ? {vdd} :
+ time < {a3} ? v(p3) : time < {td4-50p} ? 0 :
+ time < {a4} ? v(p4) : time < {td5-50p} ? {vdd} :
+ time < {a5} ? v(p5) : time < {td6-50p} ? 0 :
+ time < {a6} ? v(p6) : time < {td7-50p} ? {vdd} :
+ time < {a7} ? v(p7) : time < {td8-50p} ? 0 :
+ time < {a8} ? v(p8) : time < {td9-50p} ? {vdd} :
+ time < {a9} ? v(p9) : time < {td10-50p} ? 0 : v(p10))
rsource source gate 50
vdd vdd 0 {vdd}
xdriver CKFREE gate vdd 0 sg13g2_inv_2 $ stand-in for the clock buffer's CKFREE stage

vrstn rstn_source 0 pwl(0 0 {trstn-40p} 0 {trstn+40p} {vdd})
rrstn rstn_source RSTN 50

* device under test on its own supply
vdut vdut 0 {vdd}
xdut RSTN CKFREE VBP IRESET vdut 0 reset_controller

* vbp, held inside the window except in the window run
vvbp vbp_source 0 pwl(0 {vbpin} {tw1} {vbpin} {tw1+tstep} {vbphigh} {tw1+tout} {vbphigh}
+ {tw1+tout+tstep} {vbpin} {tw2} {vbpin} {tw2+tstep} {vbplow} {tw2+tout} {vbplow} {tw2+tout+tstep} {vbpin})
rvbp vbp_source VBP 1k
cw_vbp VBP 0 40f $ estimated wire, as in dll_core

* CKFREE loads
xdivider1 d1 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider2 d2 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider3 d3 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider4 d4 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
cw_ckfree CKFREE 0 20f $ estimated wire, as in dll_core

* IRESET loads
xselector_in s1 IRESET vdd 0 sg13g2_inv_1 $ copy of the selector reset inverter
xbuffer_in s2 IRESET vdd 0 sg13g2_inv_2 $ stand-in for the clock buffer gate
xfilter_in s3 IRESET vdd 0 sg13g2_inv_2 $ stand-in for the loop filter preset switch
xstatus_in s4 IRESET vdd 0 sg13g2_inv_1 $ stand-in for the controller's synchroniser
cw_ireset IRESET 0 40f $ estimated wire, as in dll_core

.control
let vmid = 0.5 * cvdd
let part = @PART@

* window ends, dc sweep of vbp
* the window run sweeps again for its own levels, which takes seconds and spares it a wait
if (part = 1) | (part = 4)
  dc vvbp 0 1.2 1m
  meas dc vbp_floor when v(xdut.vbp_ok)=$&vmid rise=1
  meas dc vbp_ceiling when v(xdut.vbp_ok)=$&vmid fall=1
  let window_floor_v = vbp_floor
  let window_ceiling_v = vbp_ceiling
  echo window_floor_v = $&window_floor_v
  echo window_ceiling_v = $&window_ceiling_v
  set floor_level = $&vbp_floor
  set ceiling_level = $&vbp_ceiling
end

* release after RSTN, 600 MHz, 53 % duty
if part = 2
  let tmax = cper / 50
  tran 5p $&cfinish 0 $&tmax
  meas tran t_release when v(ireset)=$&vmid fall=1 td=$&ctrstn
  let t_before = t_release - cper
  meas tran t_fall when v(ckfree)=$&vmid fall=1 td=$&t_before
  meas tran t_rise when v(ckfree)=$&vmid rise=1 td=$&t_release
  let rstn_release_ns_600 = (t_release - ctrstn) * 1e9
  let release_delay_ps_600 = (t_release - t_fall) * 1e12
  let release_margin_ps_600 = (t_rise - t_release) * 1e12
  echo rstn_release_ns_600 = $&rstn_release_ns_600
  echo release_delay_ps_600 = $&release_delay_ps_600
  echo release_margin_ps_600 = $&release_margin_ps_600

  * supply of the block, running and released
  let t_from = cr0 - 6 * cper
  let t_to = cr0 - cper
  meas tran i_run avg i(vdut) from=$&t_from to=$&t_to
  let power_uw_600 = -i_run * cvdd * 1e6
  echo power_uw_600 = $&power_uw_600

  * pauses
  compose starts values $&cr0 $&cr1 $&cr2 $&cr3 $&cr4 $&cr5 $&cr6 $&cr7 $&cr8 $&cr9
  compose holds values $&ca0 $&ca1 $&ca2 $&ca3 $&ca4 $&ca5 $&ca6 $&ca7 $&ca8 $&ca9
  let k = 0
  let unready = 0
  let held_min = 1000
  let margin_min = 1e6
  foreach name high_3 low_3 high_5 low_5 high_7 low_7 high_9 low_9 high_20 low_20
    let t_stop = starts[k]
    let t_hold = holds[k]
    let t_edge = t_stop - cper / 4
    meas tran t_last when v(ckfree)=$&vmid cross=1 td=$&t_edge
    meas tran t_back when v(ckfree)=$&vmid cross=1 td=$&t_hold
    meas tran before find v(ireset) at=$&t_stop
    let t_after = t_back + 1n
    meas tran peak max v(ireset) from=$&t_stop to=$&t_after
    if before > vmid
      let unready = unready + 1
    end
    let pause = (t_back - t_last) * 1e9
    echo -n $name
    echo _pause_ns = $&pause
    if peak > vmid
      meas tran t_release when v(ireset)=$&vmid fall=1 td=$&t_back
      let t_before = t_release - cper
      meas tran t_fall when v(ckfree)=$&vmid fall=1 td=$&t_before
      meas tran t_rise when v(ckfree)=$&vmid rise=1 td=$&t_release
      let held = (t_release - t_back) / cper
      let margin = (t_rise - t_release) * 1e12
      if held < held_min
        let held_min = held
      end
      if margin < margin_min
        let margin_min = margin
      end
      if t_fall > t_release
        let margin_min = -1
      end
      echo -n $name
      echo _asserted = 1
      echo -n $name
      echo _held_cycles = $&held
    else
      echo -n $name
      echo _asserted = 0
    end
    let k = k + 1
  end
  echo unready_pauses = $&unready
  echo held_min_cycles = $&held_min
  echo pause_release_margin_min_ps = $&margin_min

  * detection time, last edge to the clear, 20 ns pauses
  let t_stop = starts[8]
  let t_edge = t_stop - cper / 4
  meas tran t_last when v(ckfree)=$&vmid cross=1 td=$&t_edge
  meas tran t_detect when v(xdut.clear_n)=$&vmid fall=1 td=$&t_stop
  let detect_high_ns = (t_detect - t_last) * 1e9
  let t_stop = starts[9]
  let t_edge = t_stop - cper / 4
  meas tran t_last when v(ckfree)=$&vmid cross=1 td=$&t_edge
  meas tran t_detect when v(xdut.clear_n)=$&vmid fall=1 td=$&t_stop
  let detect_low_ns = (t_detect - t_last) * 1e9
  echo detect_high_ns = $&detect_high_ns
  echo detect_low_ns = $&detect_low_ns
end

* release after RSTN, 300 MHz, 47 % duty, no pause
if part = 3
  alterparam per=3.3333n
  alterparam duty0=0.47
  alterparam trstn=13.71n
  reset
  let tmax = cper / 50
  let t_end = cr0 - cper / 4
  tran 5p $&t_end 0 $&tmax
  let vmid = 0.5 * cvdd
  let t_end = cr0 - cper / 4
  meas tran t_release when v(ireset)=$&vmid fall=1 td=$&ctrstn
  let t_before = t_release - cper
  meas tran t_fall when v(ckfree)=$&vmid fall=1 td=$&t_before
  meas tran t_rise when v(ckfree)=$&vmid rise=1 td=$&t_release
  let rstn_release_ns_300 = (t_release - ctrstn) * 1e9
  let release_delay_ps_300 = (t_release - t_fall) * 1e12
  let release_margin_ps_300 = (t_rise - t_release) * 1e12
  echo rstn_release_ns_300 = $&rstn_release_ns_300
  echo release_delay_ps_300 = $&release_delay_ps_300
  echo release_margin_ps_300 = $&release_margin_ps_300

  * the 1.77 ns phase must leave the detector nodes far below the sense threshold
  let t_from = t_end - 6 * cper
  meas tran i_run avg i(vdut) from=$&t_from to=$&t_end
  meas tran idle_low_peak max v(xdut.idle_low) from=$&t_from to=$&t_end
  meas tran idle_high_peak max v(xdut.idle_high) from=$&t_from to=$&t_end
  meas tran late_reset max v(ireset) from=$&t_rise to=$&t_end
  let power_uw_300 = -i_run * cvdd * 1e6
  let idle_peak_v_300 = idle_low_peak
  if idle_high_peak > idle_low_peak
    let idle_peak_v_300 = idle_high_peak
  end
  meas tran window_quiet min v(xdut.vbp_ok) from=$&t_from to=$&t_end
  let false_trip_300 = 0
  if late_reset > vmid
    let false_trip_300 = 1
  end
  echo power_uw_300 = $&power_uw_300
  echo idle_peak_v_300 = $&idle_peak_v_300
  echo false_trip_300 = $&false_trip_300
  echo vbp_ok_min_v_300 = $&window_quiet
end

* vbp above and then below the window on a running 600 MHz clock
if part = 4
  alterparam per=1.6667n
  alterparam duty0=0.53
  alterparam trstn=9.37n
  alterparam first=100
  alterparam tw1=50n
  alterparam tw2=110n
  reset
  let tmax = cper / 50
  let t_end = ctw2 + 60n
  tran 5p $&t_end 0 $&tmax
  let vmid = 0.5 * cvdd
  let held_min = 1000
  let margin_min = 1e6
  let detect_max = 0
  compose outside values $&ctw1 $&ctw2
  let k = 0
  foreach name high low
    let t_step = outside[k]
    let t_back = t_step + ctout
    if k = 0
      meas tran t_out when v(vbp)=$ceiling_level rise=1 td=$&t_step
      meas tran t_in when v(vbp)=$ceiling_level fall=1 td=$&t_back
    else
      meas tran t_out when v(vbp)=$floor_level fall=1 td=$&t_step
      meas tran t_in when v(vbp)=$floor_level rise=1 td=$&t_back
    end
    meas tran before find v(ireset) at=$&t_step
    meas tran peak max v(ireset) from=$&t_step to=$&t_back
    let asserted = 0
    if (before < vmid) & (peak > vmid)
      let asserted = 1
      meas tran t_assert when v(ireset)=$&vmid rise=1 td=$&t_step
      let detect = (t_assert - t_out) * 1e9
      if detect > detect_max
        let detect_max = detect
      end
      meas tran t_release when v(ireset)=$&vmid fall=1 td=$&t_in
      let t_before = t_release - cper
      meas tran t_fall when v(ckfree)=$&vmid fall=1 td=$&t_before
      meas tran t_rise when v(ckfree)=$&vmid rise=1 td=$&t_release
      let held = (t_release - t_in) / cper
      let margin = (t_rise - t_release) * 1e12
      if held < held_min
        let held_min = held
      end
      if margin < margin_min
        let margin_min = margin
      end
      if t_fall > t_release
        let margin_min = -1
      end
      echo -n window_$name
      echo _held_cycles = $&held
    end
    echo -n window_$name
    echo _asserted = $&asserted
    let k = k + 1
  end
  echo window_detect_max_ns = $&detect_max
  echo window_held_min_cycles = $&held_min
  echo window_release_margin_min_ps = $&margin_min
end
.endc

.end
