vcdl delay against VBP and supply current

.include header.spice
.include stdcells.spice
.include cells.spice

.param vbpval=0.35 period=1.876n
.options method=trap

vdd vdd 0 {vdd}
vctl vbp 0 {vbpval}

* iclk pair at cml levels through 50 ohm
vclkp clkp 0 pulse({vdd-0.45} {vdd} 0 60p 60p {period/2-60p} {period})
vclkn clkn 0 pulse({vdd} {vdd-0.45} 0 60p 60p {period/2-60p} {period})
rclkp clkp inp 50
rclkn clkn inn 50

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
let vbplock = 0
compose frequencies values 533 300
let points = 12
let vbps = vector(points)*0.05 + 0.3
let lines533 = vector(points)*0
let alive533 = vector(points)*0
let points300 = 11
let vbps300 = vector(points300)*0.025 + 0.6
let lines300 = vector(points300)*0
let alive300 = vector(points300)*0

let run = 0
while run < 2
  let mhz = frequencies[run]
  let periodnow = 1e-6/mhz
  alterparam period = $&periodnow
  let edge = 5
  let tstop = 14n
  let count = points
  let tmax = 10p
  if mhz < 400
    let edge = 4
    let tstop = 18n
    let count = points300
    let tmax = 20p
  end
  let k = 0
  while k < count
    if run = 0
      let vbpnow = vbps[k]
    else
      let vbpnow = vbps300[k]
    end
    let vbpmv = vbpnow*1000
    alterparam vbpval = $&vbpnow
    reset
    tran 5p $&tstop 0 $&tmax
    let din = v(inp) - v(inn)
    let d1 = v(xline.p1) - v(xline.n1)
    let d2 = v(xline.p2) - v(xline.n2)
    let d3 = v(xline.p3) - v(xline.n3)
    let d4 = v(xline.p4) - v(xline.n4)
    let d5 = v(xline.p5) - v(xline.n5)
    let d6 = v(linep) - v(linen)
    let window = tstop - 2*periodnow
    meas tran peak max d6 from=$&window to=$&tstop
    meas tran trough min d6 from=$&window to=$&tstop

    * below 100 mV of swing the line has stalled, and every higher VBP stalls too
    if (peak > 0.1) & (trough < -0.1)
      meas tran tin when din=0 rise=$&edge
      meas tran t1 when d1=0 rise=1 td=$&tin
      meas tran t2 when d2=0 rise=1 td=$&t1
      meas tran t3 when d3=0 rise=1 td=$&t2
      meas tran t4 when d4=0 rise=1 td=$&t3
      meas tran t5 when d5=0 rise=1 td=$&t4
      meas tran t6 when d6=0 rise=1 td=$&t5
      meas tran fin when din=0 fall=$&edge
      meas tran f1 when d1=0 fall=1 td=$&fin
      meas tran f2 when d2=0 fall=1 td=$&f1
      meas tran f3 when d3=0 fall=1 td=$&f2
      meas tran f4 when d4=0 fall=1 td=$&f3
      meas tran f5 when d5=0 fall=1 td=$&f4
      meas tran f6 when d6=0 fall=1 td=$&f5
      let linens = 1e9*((t6 - tin) + (f6 - fin))/2
      let cellps = 1000*linens/6
      if run = 0
        echo "line_533_vbp$&vbpmv = $&linens"
        echo "cell_533_vbp$&vbpmv = $&cellps"
        let lines533[k] = linens
        let alive533[k] = 1
      else
        echo "line_300_vbp$&vbpmv = $&linens"
        echo "cell_300_vbp$&vbpmv = $&cellps"
        let lines300[k] = linens
        let alive300[k] = 1
      end
    else
      echo "line at $&mhz MHz and VBP $&vbpnow V stalled, higher VBP not run"
      let k = count
    end
    let k = k + 1
  end
  let run = run + 1
end

* range at 533 MHz
let dmin = lines533[1]
let dmax533 = 0
let k = 0
while k < points
  if alive533[k] = 1
    if lines533[k] > dmax533
      let dmax533 = lines533[k]
    end
  end
  let k = k + 1
end

* reach at 300 MHz, where the longest delay is needed
let dmax300 = 0
let k = 0
while k < points300
  if alive300[k] = 1
    if lines300[k] > dmax300
      let dmax300 = lines300[k]
    end
  end
  let k = k + 1
end
let dmax = dmax533
if dmax300 > dmax
  let dmax = dmax300
end
if dmax533 > 0
  echo "line_max_533_ns = $&dmax533"
end
if dmax300 > 0
  echo "line_max_300_ns = $&dmax300"
end
if (alive533[1] = 1) & (dmax > 0)
  let ratio = dmax/dmin
  let ratio533 = dmax533/dmin
  echo "line_min_ns = $&dmin"
  echo "line_max_ns = $&dmax"
  echo "line_ratio = $&ratio"
  echo "line_ratio_533 = $&ratio533"
end

* gain between 0.5 and 0.6 V
if (alive533[4] = 1) & (alive533[6] = 1)
  let kd = 1e-9*(lines533[6] - lines533[4])/0.1
  echo "kd_s_per_v = $&kd"
end

* supply current at the 600 MHz loop 1 point, 1.1 ns of line
let target = 1.1
let k = 1
while k < points
  if (vbplock = 0) & (alive533[k] = 1) & (lines533[k] >= target)
    let vbplock = vbps[k-1] + 0.05*(target - lines533[k-1])/(lines533[k] - lines533[k-1])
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
