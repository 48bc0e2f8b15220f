replica bias regulation, slew and start-up

.include header.spice
.include stdcells.spice
.include cells.spice

.param vbpval=0.35 vbpstep=0.05 tstep=20n vddstart={vdd}
.options method=trap

vdd vdd 0 pwl(0 {vddstart} 10n {vdd})

* preset level from the filter on its own supply
vpreset vddpreset 0 {vdd}
xpreset vbppreset vddpreset vddpreset 0 loop_filter

* vbp through 50 ohm into the filter, preset off
vctl control 0 pwl(0 {vbpval} {tstep} {vbpval} {tstep+20p} {vbpval+vbpstep})
rctl control vbp 50
xfilter vbp 0 vdd 0 loop_filter

* line held static at cml levels, VBN loaded by the pump and the selector guard copy
vinp clkp 0 {vdd}
vinn clkn 0 {vdd-0.45}
rinp clkp inp 50
rinn clkn inn 50
xline inp inn linep linen vbp vbn vdd 0 vcdl
xpump 0 0 0 0 vbp vbn vdd 0 charge_pump
xguard 0 vdd guardp guardn vbp vbn vdd 0 delay_cell $ stand-in for the selector guard cell
cwvbp vbp 0 40f $ estimated shielded control line
cwvbn vbn 0 40f $ estimated shielded control line
cwp linep 0 20f $ stand-in for the amplifier inputs and wire
cwn linen 0 20f $ stand-in for the amplifier inputs and wire

.control
op
let level = v(vbppreset)
set preset = "$&level"
echo "vbp0_v = $preset"
setplot const
let vbp0 = $preset
let starts = vector(6)*0
let directions = vector(6)*0
let slewleast = 1e3
let vbnleast = 1e3
let settlemost = 0
let run = 0
let startnow = 0
let stepnow = 0
let mv = 0
let slew = 0
let vbnslew = 0
let settle = 0
let errormost = 0
let linemost = 0
let regulated = 0
let broken = 0

* regulation from 0.2 V to 1 V, judged from VBP0 up to the first replica error over 25 mV
dc vctl 0.2 1.0 0.025
let low = v(linen)
let replica = v(xline.xbias.replica)
let current = -1000*i(vdd)
let points = length(low)
let k = 0
while k < points
  let vbpnow = v(vbp)[k]
  let vbpmv = floor(1000*vbpnow + 0.5)
  let vbnnow = v(vbn)[k]
  let lownow = low[k]
  let replicanow = replica[k]
  let ma = current[k]
  echo "vbn_vbp$&vbpmv = $&vbnnow"
  echo "low_vbp$&vbpmv = $&lownow"
  echo "replica_vbp$&vbpmv = $&replicanow"
  echo "idd_ma_vbp$&vbpmv = $&ma"
  let error = abs(replicanow - vbpnow)
  let lineerror = abs(lownow - vbpnow)
  if (vbpnow >= vbp0 - 0.001) & (broken = 0)
    if error > 0.025
      let broken = 1
    else
      let regulated = vbpnow
      let errormost = max(errormost, error)
      let linemost = max(linemost, lineerror)
    end
  end
  let k = k + 1
end
let errormv = 1000*errormost
let linemv = 1000*linemost
echo "replica_offset_mv = $&errormv"
echo "line_low_offset_mv = $&linemv"
echo "regulated_to_v = $&regulated"

* 50 mV steps of VBP: up from VBP0, down to VBP0, up and down at 0.55 and 0.65 V
let starts[0] = vbp0
let directions[0] = 1
let starts[1] = vbp0 + 0.05
let directions[1] = -1
let starts[2] = 0.55
let directions[2] = 1
let starts[3] = 0.6
let directions[3] = -1
let starts[4] = 0.65
let directions[4] = 1
let starts[5] = 0.7
let directions[5] = -1
setplot const
while run < 6
  let startnow = starts[run]
  let stepnow = 0.05*directions[run]
  let mv = floor(1000*startnow + 0.5)
  alterparam vbpval = $&startnow
  alterparam vbpstep = $&stepnow
  reset
  tran 10p 40n 0 20p
  let vbnrate = deriv(v(vbn))
  meas tran lowbefore find v(linen) at=19.9n
  meas tran lowafter find v(linen) at=39.9n
  meas tran vbnrise max vbnrate from=20n to=39.9n
  meas tran vbnfall min vbnrate from=20n to=39.9n
  let swing = lowafter - lowbefore
  let low20 = lowbefore + 0.2*swing
  let high80 = lowbefore + 0.8*swing
  if stepnow > 0
    let late = lowafter - 0.005
    meas tran t20 when v(linen)=$&low20 rise=1 from=20n
    meas tran t80 when v(linen)=$&high80 rise=1 from=20n
    meas tran tlast when v(linen)=$&late rise=last from=20n
    let vbnslew = -1e-6*vbnfall
  else
    let late = lowafter + 0.005
    meas tran t20 when v(linen)=$&low20 fall=1 from=20n
    meas tran t80 when v(linen)=$&high80 fall=1 from=20n
    meas tran tlast when v(linen)=$&late fall=last from=20n
    let vbnslew = 1e-6*vbnrise
  end
  let slew = abs(0.6*swing/(t80 - t20))*1e-6
  let settle = (tlast - 20n)*1e9
  if stepnow > 0
    echo "low_slew_up_vbp$&mv = $&slew"
    echo "settle_up_vbp$&mv = $&settle"
    echo "vbn_slew_up_vbp$&mv = $&vbnslew"
  else
    echo "low_slew_down_vbp$&mv = $&slew"
    echo "settle_down_vbp$&mv = $&settle"
    echo "vbn_slew_down_vbp$&mv = $&vbnslew"
  end
  if slew < slewleast
    let slewleast = slew
  end
  if vbnslew < vbnleast
    let vbnleast = vbnslew
  end
  if settle > settlemost
    let settlemost = settle
  end
  let run = run + 1
end
echo "low_slew_least = $&slewleast"
echo "vbn_slew_least = $&vbnleast"
echo "settle_most_ns = $&settlemost"

* start-up: supply ramped from zero in 10 ns with VBP at VBP0, settled within 5 mV of the final low level
alterparam vbpval = $&vbp0
alterparam vbpstep = 0
alterparam vddstart = 0
reset
tran 10p 60n 0 20p
meas tran lowfinal find v(linen) at=59.9n
let error = abs(v(linen) - lowfinal)
meas tran lastout when error=0.005 cross=last
let startup = lastout*1e9 - 10
echo "startup_ns = $&startup"
.endc
.end
