loop selector decision point, guard delay and enables
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.6667n delay=0.5n tstart=1.2n tedge=60p treset=1u

* supplies and bias
vdd vdd 0 {vdd}
vsel vdd_sel 0 {vdd}
* VBP held at VBP0 by the filter's own preset
vpreset filterreset 0 {vdd}
xfilter vbp filterreset vdd 0 loop_filter
xbias vbp vbn vdd 0 replica_bias $ the line's own replica bias sets VBN at VBP0

* IRESET falls a quarter period before REFCLK starts, rises again at treset
vrst rst_src 0 pwl(0 0 {tstart-period/4} 0 {tstart-period/4+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
rrst rst_src rst_in 50
xrst ireset rst_in vdd 0 sg13g2_inv_1 $ reset controller output stage
cw_ireset ireset 0 40f

* REFCLK starts at tstart with a full rising edge
vref ref_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
rref ref_src ref_in 50
xref refclk ref_in vdd 0 sg13g2_inv_4 $ clock buffer output stage
cw_refclk refclk 0 60f

* LCLK rises delay after REFCLK, LCLKB is its complement
vlclk lclk_src 0 pulse({vdd} 0 {tstart+delay} {tedge} {tedge} {period/2-tedge} {period})
rlclk lclk_src lclk_in 50
xlclk lclk lclk_in vdd 0 sg13g2_inv_2 $ replica output stage
cw_lclk lclk 0 40f
vlclkb lclkb_src 0 pulse(0 {vdd} {tstart+delay} {tedge} {tedge} {period/2-tedge} {period})
rlclkb lclkb_src lclkb_in 50
xlclkb lclkb lclkb_in vdd 0 sg13g2_inv_2 $ replica output stage
cw_lclkb lclkb 0 40f

xdut ireset refclk lclk lclkb vbp vbn lsel en1 en2 vdd_sel 0 loop_selector

* next stages
xmux 0 0 lsel vdd mux_out vdd 0 output_mux
xpd1 en1 refclk lclk up1 dn1 vdd 0 phase_detector
xpd2 en2 refclk lclkb up2 dn2 vdd 0 phase_detector

.options method=trap

.control
op
let vhigh = v(vdd)
set s_vhigh = "$&vhigh"
destroy all
let vhigh = $s_vhigh
let half = vhigh / 2
let tedge = 60p
let en_ok = 1
let found = 0
let margin = 0
let points = 0
let ds_least = 1e3
let offset_most = 0
foreach tper 3.3333n 1.6667n
  let tper = $tper
  let tstart = 1.2n
  let thigh = tper / 2 - tedge
  let tfall = tstart - tper / 4
  let tfall_end = tfall + tedge
  alter @vref[pulse] = [ $&vhigh 0 $&tstart $&tedge $&tedge $&thigh $&tper ]
  let mhz = floor(1e-6 / tper + 0.5)
  let hi = 0.5 * tper
  let lo = hi - 0.3n
  let failed = 0
  let bisect_lo = lo
  let bisect_hi = hi
  if found = 1
    let bisect_lo = hi - margin - 16p
    let bisect_hi = hi - margin + 16p
  end

  * full runs at both ends: loop 2 at lo, loop 1 at hi, then a second reset
  let side = 0
  while side < 2
    if side = 0
      let delay = lo
      let want = 1
    else
      let delay = hi
      let want = 0
    end
    let treset = tstart + 3 * tper
    let tstop = treset + 1.6n
    let tpre = tstart + 1.5 * tper
    let tready = tstart + 2.8 * tper
    let tend = treset + 1.5n
    let tlclk = tstart + delay
    let treset_end = treset + tedge
    alter @vlclk[pulse] = [ $&vhigh 0 $&tlclk $&tedge $&tedge $&thigh $&tper ]
    alter @vlclkb[pulse] = [ 0 $&vhigh $&tlclk $&tedge $&tedge $&thigh $&tper ]
    alter @vrst[pwl] = [ 0 0 $&tfall 0 $&tfall_end $&vhigh $&treset $&vhigh $&treset_end 0 ]
    tran 5p $&tstop 0 20p
    let ten = -1
    let isel = 1
    let irun = 1
    let lsel_ready = -10
    let en1_low = -10
    let en1_high = 10
    let en2_low = -10
    let en2_high = 10
    let lsel_early = 10
    let en1_early = 10
    let en2_early = 10
    let lsel_reset = 10
    let en1_reset = 10
    let en2_reset = 10
    meas tran lsel_ready find v(lsel) at=$&tready
    meas tran en1_low min v(en1) from=$&tready to=$&treset
    meas tran en1_high max v(en1) from=$&tready to=$&treset
    meas tran en2_low min v(en2) from=$&tready to=$&treset
    meas tran en2_high max v(en2) from=$&tready to=$&treset
    meas tran lsel_early max v(lsel) from=0 to=$&tstart
    meas tran en1_early max v(en1) from=0 to=$&tpre
    meas tran en2_early max v(en2) from=0 to=$&tpre
    meas tran lsel_reset max v(lsel) from=$&tend to=$&tstop
    meas tran en1_reset max v(en1) from=$&tend to=$&tstop
    meas tran en2_reset max v(en2) from=$&tend to=$&tstop
    if side = 0
      meas tran ten when v(en2)=$&half rise=1
    end
    meas tran isel avg i(vsel) from=$&tstart to=$&tpre
    meas tran irun avg i(vsel) from=$&tready to=$&treset

    * the enable of the chosen loop stays high, the other stays low, nothing before the third rise
    let wrong = 0
    let lsel_q = 0
    if lsel_ready > half
      let lsel_q = 1
      if en2_low < half
        let wrong = 1
      end
      if en1_high > half
        let wrong = 1
      end
    else
      if en1_low < half
        let wrong = 1
      end
      if en2_high > half
        let wrong = 1
      end
    end
    if lsel_early > half
      let wrong = 1
    end
    if en1_early > half
      let wrong = 1
    end
    if en2_early > half
      let wrong = 1
    end
    if lsel_reset > half
      let wrong = 1
    end
    if en1_reset > half
      let wrong = 1
    end
    if en2_reset > half
      let wrong = 1
    end
    let supply_ok = 1
    if isel > 0
      let supply_ok = 0
    end
    if irun > 0
      let supply_ok = 0
    end
    let en_ns = 1e9 * (ten - tstart)
    let select_uw = -1e6 * 2 * half * isel
    let run_uw = -1e6 * 2 * half * irun
    set s_lsel = "$&lsel_q"
    set s_wrong = "$&wrong"
    set s_ten = "$&ten"
    set s_en_ns = "$&en_ns"
    set s_select_uw = "$&select_uw"
    set s_run_uw = "$&run_uw"
    set s_supply_ok = "$&supply_ok"
    destroy all
    if $s_wrong = 1
      let en_ok = 0
    end
    if $s_lsel <> want
      let failed = 1
      echo "bracket end picks the wrong loop at delay $&delay"
    end
    if side = 0
      if $s_ten > 0
        echo "en_ns_$&mhz = $s_en_ns"
      else
        let en_ok = 0
      end
      if $s_supply_ok = 1
        echo "select_uw_$&mhz = $s_select_uw"
        echo "power_uw_$&mhz = $s_run_uw"
      end
    end
    let side = side + 1
  end

  * bisect the decision point on short runs, near the last frequency's point if there was one
  let lo = bisect_lo
  let hi = bisect_hi
  let glo = 0
  let ghi = 0
  let dsmin = 1
  let dsmax = 0
  let steps = 0
  while hi - lo > 1.5p
    if failed = 1
      break
    end
    let delay = 0.5 * (lo + hi)
    let tstop = tstart + tper + 0.8n
    let tlast = tstop - 50p
    let tlclk = tstart + delay
    alter @vlclk[pulse] = [ $&vhigh 0 $&tlclk $&tedge $&tedge $&thigh $&tper ]
    alter @vlclkb[pulse] = [ 0 $&vhigh $&tlclk $&tedge $&tedge $&thigh $&tper ]
    alter @vrst[pwl] = [ 0 0 $&tfall 0 $&tfall_end $&vhigh 1u $&vhigh 1.001u 0 ]
    tran 5p $&tstop 0 20p
    let tref2 = -1
    let trefck = -1
    let tlclkb = -1
    let tlate = -1
    let lsel_last = -10
    meas tran tref2 when v(refclk)=$&half rise=2
    meas tran trefck when v(xdut.refck)=$&half rise=2
    meas tran tlclkb when v(lclkb)=$&half rise=1
    meas tran tlate when v(xdut.late)=$&half rise=1
    meas tran lsel_last find v(lsel) at=$&tlast
    set s_tref2 = "$&tref2"
    set s_trefck = "$&trefck"
    set s_tlclkb = "$&tlclkb"
    set s_tlate = "$&tlate"
    set s_lsel = "$&lsel_last"
    destroy all
    let tref2 = $s_tref2
    let trefck = $s_trefck
    let tlclkb = $s_tlclkb
    let tlate = $s_tlate
    let lsel_last = $s_lsel
    if tref2 < 0
      let failed = 1
    end
    if trefck < 0
      let failed = 1
    end
    if tlclkb < 0
      let failed = 1
    end
    if tlate < 0
      let failed = 1
    end
    if lsel_last < -5
      let failed = 1
    end
    if failed = 1
      echo "a bisection measure failed at delay $&delay"
      break
    end
    let ds = (tlate - tlclkb) - (trefck - tref2)
    if ds < dsmin
      let dsmin = ds
    end
    if ds > dsmax
      let dsmax = ds
    end
    if lsel_last > half
      let lo = delay
      let glo = tref2 - tlclkb
    else
      let hi = delay
      let ghi = tref2 - tlclkb
    end
    let steps = steps + 1
  end

  * delta_s: LCLKB to the late flop clock, less REFCLK to the race flop clock
  * guard: REFCLK second rise less LCLKB first rise at the decision point, at the pins
  * offset: guard less delta_s, the arbiter's own share (positive favours loop 1)
  let bracketed = 1 - failed
  if glo <= 0
    let bracketed = 0
  end
  if ghi <= 0
    let bracketed = 0
  end
  if bracketed = 1
    let guard = 1e12 * 0.5 * (glo + ghi)
    let ds = 1e12 * 0.5 * (dsmin + dsmax)
    let offset = guard - ds
    let spread = 1e12 * (dsmax - dsmin)
    echo "delta_s_ps_$&mhz = $&ds"
    echo "delta_s_spread_ps_$&mhz = $&spread"
    echo "guard_ps_$&mhz = $&guard"
    echo "offset_ps_$&mhz = $&offset"
    let found = 1
    let points = points + 1
    if ds < ds_least
      let ds_least = ds
    end
    if abs(offset) > abs(offset_most)
      let offset_most = offset
    end
    let margin = 0.5 * tper - 0.5 * (lo + hi)
  else
    echo "decision point not found at $&mhz MHz"
  end
end
if points = 2
  echo "delta_s_ps = $&ds_least"
  echo "offset_ps = $&offset_most"
end
echo "en_ok = $&en_ok"
.endc
.end
