vcdl delay against VBP from the preset to the stall, and supply current

.include header.spice
.include stdcells.spice
.include cells.spice

.param vbpval=0.35 period=3.3333n
.options method=trap

vdd vdd 0 {vdd}
vctl vbp 0 {vbpval}

* preset level from the filter on its own supply
vpreset vddpreset 0 {vdd}
xpreset vbppreset vddpreset vddpreset 0 loop_filter

* iclk pair at cml levels through 50 ohm
vclkp clkp 0 pulse({vdd-0.45} {vdd} 0 60p 60p {period/2-60p} {period})
vclkn clkn 0 pulse({vdd} {vdd-0.45} 0 60p 60p {period/2-60p} {period})
rclkp clkp inp 50
rclkn clkn inn 50
cwiclk inp 0 20f $ estimated wire, 100 um to the first cell
cwiclkb inn 0 20f $ estimated wire, 100 um to the first cell
cwvbn vbn 0 40f $ estimated shielded control line

xline inp inn linep linen vbp vbn vdd 0 vcdl

* swing amplifiers on their own supply, so vdd carries the line alone
vdda vdda 0 {vdd}
xamp linep linen dclk vdda 0 swing_amplifier
xampb linen linep dclkb vdda 0 swing_amplifier
cwp linep 0 10f $ estimated wire to the amplifiers
cwn linen 0 10f $ estimated wire to the amplifiers
cwdclk dclk 0 60f $ stand-in for mux and replica inputs with 150 um of wire
cwdclkb dclkb 0 60f $ stand-in for mux and replica inputs with 150 um of wire

.control
op
let level = v(vbppreset)
set preset = "$&level"
echo "vbp0_v = $preset"
setplot const

* vectors used across runs live in the constant plot
let vbp0 = $preset
let periodnow = 0
let target = 1.1
let vbplock = 0
let dmin = 0
let ratio = 0
let vbpnow = 0
let passing = 0
let refine = 0

* curve at 300 MHz in 25 mV steps from VBP0 until the line stops passing edges
* Each point averages two rising and two falling edges with 5 ps steps, because a
* 30 ps cell at ff otherwise shows a few picoseconds of step noise.
let points = 40
let vbps = vector(points)*0
let lines = vector(points)*0
let alive = 0
let stall = 0

* two points below the preset show where the curve has its minimum
let k = -2
while k < points
  let vbpnow = vbp0 + 0.025*k
  if k >= 0
    let vbps[k] = vbpnow
  end
  let vbpmv = floor(1000*vbpnow + 0.5)
  alterparam vbpval = $&vbpnow
  reset
  tran 2p 20n 0 5p
  let din = v(inp) - v(inn)
  let d1 = v(xline.p1) - v(xline.n1)
  let d2 = v(xline.p2) - v(xline.n2)
  let d3 = v(xline.p3) - v(xline.n3)
  let d4 = v(xline.p4) - v(xline.n4)
  let d5 = v(xline.p5) - v(xline.n5)
  let d6 = v(linep) - v(linen)
  let dout = v(dclk) - v(dclkb)
  meas tran peak max d6 from=13.3n to=20n
  meas tran trough min d6 from=13.3n to=20n
  meas tran outpeak max dout from=13.3n to=20n
  meas tran outtrough min dout from=13.3n to=20n

  * a line under 100 mV of swing or amplifiers that no longer toggle count as stalled
  if (peak > 0.1) & (trough < -0.1) & (outpeak > 0.5) & (outtrough < -0.5)
    let total = 0
    let totalamp = 0
    let edge = 2
    let arrived = 1
    while edge < 4
      * a measure that finds no crossing keeps this value, which marks the level as stalled
      foreach name tin t1 t2 t3 t4 t5 t6 tout fin f1 f2 f3 f4 f5 f6 fout
        let $name = -1
      end
      meas tran tin when din=0 rise=$&edge
      meas tran t1 when d1=0 rise=1 td=$&tin
      meas tran t2 when d2=0 rise=1 td=$&t1
      meas tran t3 when d3=0 rise=1 td=$&t2
      meas tran t4 when d4=0 rise=1 td=$&t3
      meas tran t5 when d5=0 rise=1 td=$&t4
      meas tran t6 when d6=0 rise=1 td=$&t5
      meas tran tout when dout=0 rise=1 td=$&t6
      meas tran fin when din=0 fall=$&edge
      meas tran f1 when d1=0 fall=1 td=$&fin
      meas tran f2 when d2=0 fall=1 td=$&f1
      meas tran f3 when d3=0 fall=1 td=$&f2
      meas tran f4 when d4=0 fall=1 td=$&f3
      meas tran f5 when d5=0 fall=1 td=$&f4
      meas tran f6 when d6=0 fall=1 td=$&f5
      meas tran fout when dout=0 fall=1 td=$&f6
      if (tin < 0) | (t1 < 0) | (t2 < 0) | (t3 < 0) | (t4 < 0) | (t5 < 0) | (t6 < 0) | (tout < 0)
        let arrived = 0
      end
      if (fin < 0) | (f1 < 0) | (f2 < 0) | (f3 < 0) | (f4 < 0) | (f5 < 0) | (f6 < 0) | (fout < 0)
        let arrived = 0
      end
      let total = total + (t6 - tin) + (f6 - fin)
      let totalamp = totalamp + (tout - tin) + (fout - fin)
      let edge = edge + 1
    end
    if arrived = 1
      let linens = 1e9*total/4
      let withamp = 1e9*totalamp/4
      if k >= 0
        let lines[k] = linens
        let alive = k + 1
      end
      echo "line_vbp$&vbpmv = $&linens"
      echo "amplified_vbp$&vbpmv = $&withamp"
      if k = 0
        meas tran current avg i(vdd) from=10n to=20n
        let idd0 = -1000*current
        echo "idd_vbp0_ma = $&idd0"
      end
    else
      let stall = vbpnow
      let k = points
    end
  else
    let stall = vbpnow
    let k = points
  end
  let k = k + 1
end

* monotonic check and the slope near the top
if alive > 2
  let rising = 1
  let least = 1e3
  let k = 1
  while k < alive
    let rise = lines[k] - lines[k-1]
    if rise < least
      let least = rise
    end
    if rise <= 0
      let rising = 0
    end
    let k = k + 1
  end
  let top = alive - 1
  let vtop = vbps[top]
  let dtop = lines[top]
  let slope = (lines[top] - lines[top-1])/0.025
  let least_ps = 1000*least
  let dmin = lines[0]
  let ratio = dtop/dmin
  echo "line_vbp0_ns = $&dmin"
  echo "line_top_ns = $&dtop"
  echo "vbp_top_v = $&vtop"
  echo "slope_top_ns_per_v = $&slope"
  echo "line_ratio = $&ratio"
  echo "monotonic = $&rising"
  echo "least_step_ps = $&least_ps"
end

* stall narrowed to about 6 mV between the last passing point and the first stalled one
if (stall > 0) & (alive > 0)
  let passing = vbps[alive-1]
  while refine < 2
    let vbpnow = (passing + stall)/2
    alterparam vbpval = $&vbpnow
    reset
    tran 2p 20n 0 5p
    let d6 = v(linep) - v(linen)
    let dout = v(dclk) - v(dclkb)
    meas tran peak max d6 from=13.3n to=20n
    meas tran trough min d6 from=13.3n to=20n
    meas tran outpeak max dout from=13.3n to=20n
    meas tran outtrough min dout from=13.3n to=20n
    if (peak > 0.1) & (trough < -0.1) & (outpeak > 0.5) & (outtrough < -0.5)
      let passing = vbpnow
    else
      let stall = vbpnow
    end
    let refine = refine + 1
  end
  echo "vbp_passing_v = $&passing"
  echo "vbp_stall_v = $&stall"
end

* supply power at the 600 MHz loop 1 point, 1.1 ns of line
let k = 1
while k < alive
  if (vbplock = 0) & (lines[k] >= target) & (lines[k-1] < target)
    let vbplock = vbps[k-1] + 0.025*(target - lines[k-1])/(lines[k] - lines[k-1])
  end
  let k = k + 1
end
if vbplock > 0
  let periodnow = 1/600e6
  alterparam period = $&periodnow
  alterparam vbpval = $&vbplock
  echo "vbp_600 = $&vbplock"
  reset
  tran 5p 10n 0 10p
  let from = 10n - 4*periodnow
  meas tran current avg i(vdd) from=$&from to=10n
  let power = -1000*current*v(vdd)[0]
  echo "power_600_mw = $&power"
end
.endc
.end
