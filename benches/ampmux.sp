ampmux duty cycle from CLKP/CLKN to DOUT at the slowest 600 MHz lock point of each loop

.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.6667n vbpval=0.5 lsel=0 preset=0
.options method=trap

* supplies, split so that amplifiers and mux report their own power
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
vireset ireset 0 0
xbuffer clkp clkn ireset iclk iclkb refclk ckfree vdd 0 clock_buffer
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

* replica at code 32, for its load on DCLK and DCLKB
xreplica dclk dclkb vdd 0 0 0 0 0 lclk lclkb vdd 0 replica_delay

* mux and driver
vsel lsel 0 {lsel*vdd}
xmux dclk dclkb lsel reset fclk vddm 0 output_mux
xcorrector dclk dclkb lsel ireset fclk reset vddc 0 duty_corrector
cw_fclk fclk 0 20f $ estimated wire to the driver
cw_reset reset 0 10f $ estimated wire from the corrector
xdriver fclk dout vddm 0 output_driver
cpad dout 0 300f $ load off the IP

* skew sampler input
* the attenuator and converter copy load DOUT as the sampler does; its flops and latch, which
* only see REFCLK and the converter, are left out to keep a search run short
XR1 vdd mid 0 rppd w=0.5u l=40u $ as the sampler's mid reference
XR2 mid 0 0 rppd w=0.5u l=40u $ as the sampler's mid reference
XC1 mid 0 cap_cmim w=20u l=20u $ as the sampler's reference capacitor
XR3 dout attenuated 0 rppd w=0.5u l=7.5u $ as the sampler's series arm
XR4 vdd attenuated 0 rppd w=0.5u l=10.6u $ as the sampler's upper leg
XR5 attenuated 0 0 rppd w=0.5u l=10.6u $ as the sampler's lower leg
xconverter attenuated mid converted vdd 0 cmos_converter
xgate gated converted vdd vdd 0 sg13g2_nand2_2 $ as the sampler's gate

.control
set period = 1.6667e-9
set trimoffset = 150e-12

* search state, kept in the constant plot across runs
let vlow = 0
let dlow = 0
let vhigh = 0
let dhigh = 0
let vnow = 0
let dnow = 0
let alive = 0
let steps = 0
let chosen = 0
let done = 0
let seen = 0

* VBP0 from the filter preset
alterparam preset = 1
reset
op
let vbpzero = v(vbp)
set vbp0 = $&vbpzero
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

  * bracket the target, stepping VBP up from VBP0
  let vnow[0] = $vbp0
  let vlow[0] = $vbp0
  let vhigh[0] = 0
  let dlow[0] = 0
  let dhigh[0] = 0
  let steps[0] = 0
  let chosen[0] = 1
  let done[0] = 0
  let seen[0] = 0
  while done = 0
    let vrun = vnow
    alterparam vbpval = $&vrun
    reset
    tran 5p 9.5n 0 20p
    let din = v(clkp) - v(clkn)

    * pair the third input edge with the third DOUT rise, counted from the start
    let tin = 0
    let tout = 0
    let dnow[0] = 0
    if $sel = 1
      meas tran tin when din=0 rise=3
    else
      meas tran tin when din=0 fall=3
    end
    meas tran tout when v(dout)=0.6 rise=3
    let alive[0] = 0
    if (tin > 0) & (tout > tin)
      let alive[0] = 1
      let dnow[0] = tout - tin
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

    if done = 0
      if alive = 1
        if dnow < $target
          let vlow[0] = vnow
          let dlow[0] = dnow
        else
          let vhigh[0] = vnow
          let dhigh[0] = dnow
        end
      else
        if seen = 0
          let vlow[0] = vnow
        else
          let vhigh[0] = vnow
          let dhigh[0] = 0
        end
      end
      if vhigh = 0
        let vnow[0] = vlow + 0.05 + 0.05*seen
      else
        if (dhigh > 0) & (dlow > 0)
          let vnow[0] = vlow + (vhigh - vlow)*($target - dlow)/(dhigh - dlow)
          let floor = vlow + 0.1*(vhigh - vlow)
          let ceiling = vhigh - 0.1*(vhigh - vlow)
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

  * fclk duty over one cycle after settling
  if $sel = 1
    let vdl = v(linep) - v(linen)
    set path = dclk
  else
    let vdl = v(linen) - v(linep)
    set path = dclkb
  end
  meas tran swing max vdl from=5.5n to=9.5n
  echo "line_swing_loop{$sel}_v = $&swing"
  meas tran frise when v(fclk)=0.6 rise=1 td=5.5n
  meas tran ffall when v(fclk)=0.6 fall=1 td=frise
  meas tran fnext when v(fclk)=0.6 rise=1 td=ffall
  meas tran drise when v(dout)=0.6 rise=1 td=5.5n
  meas tran dfall when v(dout)=0.6 fall=1 td=drise
  meas tran dnext when v(dout)=0.6 rise=1 td=dfall
  let duty = 100*(ffall - frise)/(fnext - frise)
  let dutyout = 100*(dfall - drise)/(dnext - drise)
  echo "duty_loop{$sel}_pct = $&duty"
  echo "duty_dout_loop{$sel}_pct = $&dutyout"

  * amplifier and mux delays on both edges
  meas tran lrise when vdl=0 rise=1 td=5n
  meas tran lfall when vdl=0 fall=1 td=lrise
  meas tran arise when v($path)=0.6 rise=1 td=lrise
  meas tran afall when v($path)=0.6 fall=1 td=lfall
  meas tran mrise when v(fclk)=0.6 rise=1 td=arise
  meas tran mfall when v(fclk)=0.6 fall=1 td=afall
  meas tran orise when v(dout)=0.6 rise=1 td=mrise
  meas tran ofall when v(dout)=0.6 fall=1 td=mfall
  let amp = 0.5e12*((arise - lrise) + (afall - lfall))
  let ampskew = 1e12*((arise - lrise) - (afall - lfall))
  let mux = 0.5e12*((mrise - arise) + (mfall - afall))
  let muxskew = 1e12*((mrise - arise) - (mfall - afall))
  let driver = 0.5e12*((orise - mrise) + (ofall - mfall))
  echo "amp_delay_loop{$sel}_ps = $&amp"
  echo "amp_skew_loop{$sel}_ps = $&ampskew"
  echo "mux_delay_loop{$sel}_ps = $&mux"
  echo "mux_skew_loop{$sel}_ps = $&muxskew"
  echo "driver_delay_loop{$sel}_ps = $&driver"

  * power over three whole periods
  let from = 9.5n - 3*$period
  meas tran iamp avg i(vdda) from=$&from to=9.5n
  meas tran imux avg i(vddm) from=$&from to=9.5n
  let supply = v(vdd)[0]
  let pamp = -1e3*iamp*supply
  let pmux = -1e3*imux*supply
  echo "amp_power_loop{$sel}_mw = $&pamp"
  echo "mux_driver_power_loop{$sel}_mw = $&pmux"
end
.endc
.end
