ampmux duty cycle from CLKP/CLKN to DOUT at the slowest 600 MHz lock point of each loop, with the duty corrector from its release

.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.6667n vbpval=0.5 lsel=0 preset=0 release={200p + 3.5*period + 450p}
.options method=trap

* supplies, split so that amplifiers, mux and corrector report their own power
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddm vddm 0 {vdd}
vddc vddc 0 {vdd}

* clock pins, 0.35 to 0.85 V each side through 50 ohm
vclkp sourcep 0 pulse(0.35 0.85 200p 60p 60p {period/2-60p} {period})
vclkn sourcen 0 pulse(0.85 0.35 200p 60p 60p {period/2-60p} {period})
rclkp sourcep clkp 50
rclkn sourcen clkn 50

* receiver and line driver
* the buffer's own reset input stays low, so the line runs through the search and the release
vbufreset bufreset 0 0
xbuffer clkp clkn bufreset iclk iclkb refclk ckfree vdd 0 clock_buffer
cw_iclk iclk 0 20f $ estimated wire to the first cell
cw_iclkb iclkb 0 20f $ estimated wire to the first cell
cw_refclk refclk 0 60f $ estimated reference net
cw_ckfree ckfree 0 20f $ estimated wire to reset controller and divider

* control voltage
* VBP is held by the filter capacitor, fed through a high resistance that stands in for the
* pump, so the cells kick VBP as they do in lock. The preset run reads VBP0 from the filter.
vhold hold 0 {vbpval}
rhold hold vbp {20k + preset*1g}
vpreset filterreset 0 {preset*vdd}
xfilter vbp filterreset vdd 0 loop_filter
cw_vbp vbp 0 40f $ estimated shielded control line
cw_vbn vbn 0 40f $ estimated shielded control line

* line
xline iclk iclkb linep linen vbp vbn vdd 0 vcdl
cw_linep linep 0 10f $ estimated wire to the amplifiers
cw_linen linen 0 10f $ estimated wire to the amplifiers

* amplifiers
xamp linep linen dclk vdda 0 swing_amplifier
xampb linen linep dclkb vdda 0 swing_amplifier
cw_dclk dclk 0 30f $ estimated wire to mux and replica
cw_dclkb dclkb 0 30f $ estimated wire to mux and replica

* replica's set-path copies, for their load on DCLK and DCLKB
* the trims and drivers behind them switch on short RC stages and took about 40 % of the
* deck's CPU, while DCLK and DCLKB see only the copies' gates
xreplica dclk dclkb muxed vdd 0 replica_mux
xreplicab dclkb dclk muxedb vdd 0 replica_mux

* mux, duty corrector and driver
vsel lsel 0 {lsel*vdd}
xmux dclk dclkb lsel reset fclk vddm 0 output_mux
xcorrector dclk dclkb lsel ireset fclk reset vddc 0 duty_corrector
cw_fclk fclk 0 20f $ estimated wire to the driver
cw_reset reset 0 10f $ estimated wire from the corrector
xdriver fclk dout vddm 0 output_driver
cpad dout 0 300f $ load off the IP

* reset release
* IRESET is driven by a copy of the reset controller flop's output stage, whose input rises
* in the input clock's low phase, about where that flop releases it on the falling CKFREE
* edge, after the search's last time point. A flop in its place cost a quarter of each run.
vrelease releasein 0 pulse(0 {vdd} {release} 60p 60p 1 2)
xrelease ireset releasein vdd 0 sg13g2_inv_2 $ the release flop's output stage

* rest of the core's IRESET net
xresetbuffer resetbufferb ireset vdd 0 sg13g2_inv_2 $ the clock buffer's reset inverter
xresetselector resetselectorb ireset vdd 0 sg13g2_inv_2 $ the selector's reset inverter
xresetfilter vbpcopy ireset vdd 0 loop_filter $ the filter's preset gates
cw_ireset ireset 0 40f $ estimated wire to buffer, selector, filter

* skew sampler input
* the attenuator, reference and converter copy load DOUT as the sampler does; its trim copy,
* flops and latch, which only see REFCLK and the converter, are left out to keep the runs short
XR1 vdd mid 0 rppd w=0.5u l=80u $ the sampler's mid reference
XR2 mid 0 0 rppd w=0.5u l=80u $ the sampler's mid reference
XC1 mid 0 cap_cmim w=20u l=20u $ the sampler's reference capacitor
XR3 dout attenuated 0 rppd w=0.5u l=30u $ the sampler's series arm
XR4 vdd attenuated 0 rppd w=0.5u l=42.4u $ the sampler's upper leg
XR5 attenuated 0 0 rppd w=0.5u l=42.4u $ the sampler's lower leg
XC2 dout attenuated cap_cmim w=1.94u l=1.94u $ the sampler's capacitor across its series arm
xconverter attenuated mid converted vdd 0 cmos_converter
xfree free converted vdd 0 sg13g2_buf_2 $ the sampler's CKFREE buffer copy
xgate converted 0 0 gated vdd 0 clock_gate $ the sampler's reference gate copy, held open

.control
set period = 1.6667e-9
set trimoffset = 150e-12
set window = @WINDOW@
set tolerance = @TOLERANCE@
set check = @CHECK@
set longest = @LONGEST@
* a search run stops at 6.4 ns, so a delay beyond about 2.8 ns in loop 1 or 2.0 ns in loop 2
* reads as a dead line above the target
let searchend = 6.4e-9
let tend = searchend + $longest + 8*$period
set searchend = $&searchend
set tend = $&tend
save v(clkp) v(clkn) v(linep) v(linen) v(dclk) v(dclkb) v(fclk) v(dout) v(vbp) v(ireset)
save v(xcorrector.vc) i(vdd) i(vdda) i(vddm) i(vddc)

* search state, kept in the constant plot across runs
let vlow = 0
let dlow = 0
let flow = 0
let vhigh = 0
let dhigh = 0
let fhigh = 0
let side = 0
let vnow = 0
let dnow = 0
let alive = 0
let steps = 0
let chosen = 0
let done = 0
let seen = 0
let tpause = 0
let found = 0

* delays seen at each VBP, this loop's and loop 1's
let pv = vector(12)
let pd = vector(12)
let np = 0
let qv = vector(12)
let qd = vector(12)
let nq = 0

* VBP0 from the filter preset
alterparam preset = 1
reset
op
let vbpzero = v(vbp)
set vbp0 = $&vbpzero
let half = v(vdd)/2
set half = $&half
echo "vbp0_v = $vbp0"
alterparam preset = 0

foreach sel @LOOP@
  if $sel = 1
    alterparam lsel = 0
    let target = $period + $trimoffset
  else
    alterparam lsel = 1
    let target = $period/2 + $trimoffset
  end
  set target = $&target

  * first look for the DOUT edge half a target after the third input edge, about where it
  * comes at VBP0 in loop 1
  let firstpause = 200e-12 + 2*$period + $target/2
  set firstpause = $&firstpause

  * bracket the target, stepping VBP up from VBP0
  * each run pauses where the search has its edges, and the last one goes on from there
  let vnow[0] = $vbp0
  let vlow[0] = $vbp0
  let vhigh[0] = 0
  let dlow[0] = 0
  let dhigh[0] = 0
  let flow[0] = 0
  let fhigh[0] = 0
  let side[0] = 0
  let steps[0] = 0
  let chosen[0] = 1
  let done[0] = 0
  let seen[0] = 0
  let np[0] = 0
  while done = 0
    let vrun = vnow
    alterparam vbpval = $&vrun
    reset

    * pause at the first chance of the DOUT edge and then every 0.2 ns, so that a run the
    * search leaves ends there and the run it keeps goes on from its pause
    * A pause moves the later edges by up to 0.3 ps (tt, 4.4588 against 4.4585 ns), well
    * inside the search's 5 ps, so the search can end on a neighbouring VBP.
    let tpause[0] = $firstpause
    set tpause = $&tpause
    delete all
    stop when time > $tpause
    tran 5p $tend 0 20p
    let found[0] = 0
    while found = 0
      let din = v(clkp) - v(clkn)

      * pair the third input edge with the third rise of the selected clock, counted from
      * the start, and the DOUT rise that it sets; the mux's latch may start either way
      let tin = 0
      let tout = 0
      let tclock = 0
      let dnow[0] = 0
      if $sel = 1
        meas tran tin when din=0 rise=3
        meas tran tclock when v(dclk)=0.6 rise=3
      else
        meas tran tin when din=0 fall=3
        meas tran tclock when v(dclkb)=0.6 rise=3
      end
      if tclock > 0
        meas tran tout when v(dout)=0.6 rise=1 td=tclock
      end
      if ((tin > 0) & (tout > 0)) | (tpause >= $searchend)
        let found[0] = 1
      else
        let tpause[0] = tpause + 0.2e-9
        if tpause > $searchend
          let tpause[0] = $searchend
        end
        set tpause = $&tpause
        delete all
        stop when time > $tpause
        resume
      end
    end
    if tout - tclock > $period
      let tout = 0
    end
    let alive[0] = 0
    if (tin > 0) & (tout > tin)
      let alive[0] = 1
      let dnow[0] = tout - tin
      if np < 12
        let pv[np] = vnow
        let pd[np] = dnow
        let np[0] = np + 1
      end
    end
    let steps[0] = steps + 1

    * a dead line below the first edge is the bottom of the window, so step up past it
    if (alive = 1) & (seen = 0)
      let seen[0] = 1
      if dnow > $target
        let chosen[0] = 0
        let done[0] = 1
      end
    end
    if done = 0
      if (alive = 1) & (abs(dnow - $target) < 5e-12)
        let done[0] = 1
      end
    end
    if steps >= 10
      let done[0] = 1
    end

    * an end kept twice in a row has its error halved (Illinois), because the delay curve
    * bends up towards the ceiling and a plain secant creeps from its low side
    if done = 0
      if alive = 1
        if dnow < $target
          let vlow[0] = vnow
          let dlow[0] = dnow
          let flow[0] = dnow - $target
          if side = 1
            let fhigh[0] = fhigh/2
          end
          let side[0] = 1
        else
          let vhigh[0] = vnow
          let dhigh[0] = dnow
          let fhigh[0] = dnow - $target
          if side = 2
            let flow[0] = flow/2
          end
          let side[0] = 2
        end
      else
        if seen = 0
          let vlow[0] = vnow
        else
          let vhigh[0] = vnow
          let dhigh[0] = 0
        end
      end

      * below the target only: extend the last two delays, at most 0.1 V a step
      if vhigh = 0
        let vnext = vlow + 0.05 + 0.05*seen
        if np >= 2
          let slope = (pd[np-1] - pd[np-2])/(pv[np-1] - pv[np-2])
          if slope > 0
            let vnext = pv[np-1] + ($target - pd[np-1])/slope
          end
          if vnext > vlow + 0.1
            let vnext = vlow + 0.1
          end
          if vnext < vlow + 0.01
            let vnext = vlow + 0.01
          end
        end

        * loop 2 moves first to where loop 1's delays, shifted by the difference at the first
        * VBP, cross its target, because both loops run on the same line
        if ($sel = 2) & (np = 1) & (nq >= 2)
          let shifted = $target + qd[0] - pd[0]
          let below = -1
          let above = -1
          let k = 0
          while k < nq
            if qd[k] < shifted
              if below < 0
                let below = k
              else
                if qv[k] > qv[below]
                  let below = k
                end
              end
            else
              if above < 0
                let above = k
              else
                if qv[k] < qv[above]
                  let above = k
                end
              end
            end
            let k = k + 1
          end
          if (below >= 0) & (above >= 0)
            let vseed = qv[below] + (qv[above] - qv[below])*(shifted - qd[below])/(qd[above] - qd[below])
            if vseed > vlow + 0.002
              let vnext = vseed
            end
          end
        end
        let vnow[0] = vnext
      else
        if (dhigh > 0) & (dlow > 0)
          let vnow[0] = vlow - flow*(vhigh - vlow)/(fhigh - flow)

          * a parabola through both ends and the third delay nearest the target, where it
          * crosses the target between the ends
          let third = -1
          let k = 0
          while k < np
            if (pv[k] < vlow) | (pv[k] > vhigh)
              if third < 0
                let third = k
              else
                if abs(pd[k] - $target) < abs(pd[third] - $target)
                  let third = k
                end
              end
            end
            let k = k + 1
          end
          if third >= 0
            let width = vhigh - vlow
            let first = (dhigh - dlow)/width
            let second = (pd[third] - dhigh)/(pv[third] - vhigh)
            let curve = (second - first)/(pv[third] - vlow)
            let b = first - curve*width
            let c = dlow - $target
            let disc = b*b - 4*curve*c
            if (abs(curve*width) > 1e-3*abs(first)) & (disc >= 0)
              let u = (-b + sqrt(disc))/(2*curve)
              if (u <= 0) | (u >= width)
                let u = (-b - sqrt(disc))/(2*curve)
              end
              if (u > 0) & (u < width)
                let vnow[0] = vlow + u
              end
            end
          end
          let floor = vlow + 0.02*(vhigh - vlow)
          let ceiling = vhigh - 0.02*(vhigh - vlow)
          if vnow < floor
            let vnow[0] = floor
          end
          if vnow > ceiling
            let vnow[0] = ceiling
          end
        else
          let vnow[0] = (vlow + vhigh)/2
        end
      end
    end
  end
  if $sel = 1
    let k = 0
    while k < np
      let qv[k] = pv[k]
      let qd[k] = pd[k]
      let k = k + 1
    end
    let nq[0] = np
  end

  if alive = 0
    echo "no DOUT edge for loop $sel at VBP $&vnow"
  end
  if chosen = 0
    echo "loop $sel cannot be chosen at 600 MHz, run at its minimum delay"
  end
  let chosenflag = chosen
  let vbpused = vnow
  let lockns = 1e9*dnow
  let targetns = 1e9*$target
  echo "loop{$sel}_chosen = $&chosenflag"
  echo "vbp_loop{$sel}_v = $&vbpused"
  echo "lock_delay_loop{$sel}_ns = $&lockns"
  echo "target_loop{$sel}_ns = $&targetns"

  * release
  let tnext = $searchend + 3*$period
  set tnext = $&tnext
  delete all
  stop when time > $tnext
  resume
  let trelease = 0
  meas tran trelease when v(ireset)=$half fall=1
  if trelease = 0
    echo "IRESET did not fall for loop $sel"
  end

  * go on until the control's whole-period averages over the last window spread less than
  * the tolerance, checking every few periods, or until the longest run
  let settled = 0
  let tcheck = trelease + ($window - $check)*$period
  let tlast = trelease + $longest
  while (settled = 0) & (trelease > 0) & (tcheck < tlast)
    let tcheck = tcheck + $check*$period
    set tnext = $&tcheck
    delete all
    stop when time > $tnext
    resume
    let from = tcheck - $window*$period
    let vcmax = -1
    let vcmin = 10
    let k = 0
    while k < $window
      let to = from + $period
      meas tran vcperiod avg v(xcorrector.vc) from=$&from to=$&to
      if vcperiod > vcmax
        let vcmax = vcperiod
      end
      if vcperiod < vcmin
        let vcmin = vcperiod
      end
      let from = to
      let k = k + 1
    end
    if vcmax - vcmin < $tolerance
      let settled = 1
    end
  end
  let releasens = 1e9*trelease
  let endns = 1e9*tcheck
  echo "release_loop{$sel}_ns = $&releasens"
  echo "end_loop{$sel}_ns = $&endns"
  echo "stopped_loop{$sel} = $&settled"
  set wr_singlescale
  set wr_vecnames
  wrdata release{$sel}.txt v(fclk) v(dout) v(xcorrector.vc) v(ireset)

  * line swing and delays on both edges over the last window
  if $sel = 1
    let vdl = v(linep) - v(linen)
    set path = dclk
    set other = dclkb
  else
    let vdl = v(linen) - v(linep)
    set path = dclkb
    set other = dclk
  end
  let from = tcheck - $window*$period
  set from = $&from
  meas tran swing max vdl from=$from to=$tnext
  echo "line_swing_loop{$sel}_v = $&swing"
  meas tran lrise when vdl=0 rise=1 td=$from
  meas tran lfall when vdl=0 fall=1 td=lrise
  meas tran arise when v($path)=$half rise=1 td=lrise
  meas tran afall when v($path)=$half fall=1 td=lfall
  meas tran brise when v($other)=$half rise=1 td=lfall
  meas tran mrise when v(fclk)=$half rise=1 td=arise
  meas tran mfall when v(fclk)=$half fall=1 td=brise
  meas tran orise when v(dout)=$half rise=1 td=mrise
  meas tran ofall when v(dout)=$half fall=1 td=mfall
  let amp = 0.5e12*((arise - lrise) + (afall - lfall))
  let ampskew = 1e12*((arise - lrise) - (afall - lfall))
  let mux = 1e12*(mrise - arise)
  let resetpath = 1e12*(mfall - brise)
  let driver = 0.5e12*((orise - mrise) + (ofall - mfall))
  echo "amp_delay_loop{$sel}_ps = $&amp"
  echo "amp_skew_loop{$sel}_ps = $&ampskew"
  echo "mux_delay_loop{$sel}_ps = $&mux"
  echo "reset_delay_loop{$sel}_ps = $&resetpath"
  echo "driver_delay_loop{$sel}_ps = $&driver"

  * power over the last window
  meas tran iamp avg i(vdda) from=$from to=$tnext
  meas tran imux avg i(vddm) from=$from to=$tnext
  meas tran icorrector avg i(vddc) from=$from to=$tnext
  let supply = v(vdd)[0]
  let pamp = -1e3*iamp*supply
  let pmux = -1e3*imux*supply
  let pcorrector = -1e3*icorrector*supply
  echo "amp_power_loop{$sel}_mw = $&pamp"
  echo "mux_driver_power_loop{$sel}_mw = $&pmux"
  echo "corrector_power_loop{$sel}_mw = $&pcorrector"
end
.endc
.end
