recovery of the whole core from a VBP outside its window at 533 MHz
.include header.spice
.include stdcells.spice
.include cells.spice
.include core.spice

.param period=1.876n tedge=60p
.param vbpstart=1.0 vbnstart=0.35 stop=110n

.csparam cperiod={period}
.csparam cvbpstart={vbpstart}
.csparam cstop={stop}

vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* both resets high from the start, trim code 32
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 200
rrstn rst_n_src rstn 200
vhigh trim_high 0 {vdd}
rtrim5 trim_high trim5 200
rtrim4 trim4 0 200
rtrim3 trim3 0 200
rtrim2 trim2 0 200
rtrim1 trim1 0 200
rtrim0 trim0 0 200

xdut clkp clkn rst_n rstn trim5 trim4 trim3 trim2 trim1 trim0
+ dout clk lsel inwin early ireset vdd 0 dll_core

cdout dout 0 300f

* a running loop caught with VBP outside the window and VBN left where it was
* the window nodes and IRESET start in their released state, so the run shows the detection itself
.ic v(xdut.vbp)={vbpstart} v(xdut.vbn)={vbnstart}
.ic v(xdut.xreset.under_ceiling)={vdd} v(xdut.xreset.over_floor)={vdd} v(xdut.xreset.vbp_ok)={vdd}
.ic v(ireset)=0

.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
let vmid = 0.5 * v(vdd)
let runs = 0
foreach start above below
  if runs = 1
    alterparam vbpstart=0.15
    reset
  end
  let tmax = cperiod / 50
  tran $&tmax $&cstop 0 $&tmax
  let vmid = 0.5 * v(vdd)[0]
  wrdata recovery_$start.wave v(xdut.vbp) v(xdut.vbn) v(ireset) v(xdut.xreset.vbp_ok) v(xdut.refclk) v(xdut.lclk) v(xdut.lclkb) v(lsel) v(xdut.en1) v(xdut.en2) v(xdut.up1) v(xdut.dn1) v(xdut.up2) v(xdut.dn2)

  * detection and release
  let t_assert = -1
  let t_release = -1
  let vbp_release = -1
  let vbp_preset = -1
  meas tran ireset_peak max v(ireset)
  if ireset_peak > vmid
    meas tran t_up when v(ireset)=$&vmid rise=1
    let t_assert = t_up
    meas tran ireset_end find v(ireset) at=$&cstop
    if ireset_end < vmid
      meas tran t_down when v(ireset)=$&vmid fall=1 td=$&t_assert
      let t_release = t_down
      let t_preset = t_release - cperiod
      meas tran vbp_at find v(xdut.vbp) at=$&t_release
      meas tran ref_at find v(xdut.xfilter.ref) at=$&t_preset
      let vbp_release = vbp_at
      let vbp_preset = ref_at
    end
  end

  * edges at the detectors after the release
  let ref_edges = 0
  let feedback_edges = 0
  let enabled = 0
  let loop = 0
  if t_release > 0
    let after = time > t_release
    let points = length(time)
    let refhigh = v(xdut.refclk) > vmid
    let lhigh = v(xdut.lclk) > vmid
    let lbhigh = v(xdut.lclkb) > vmid
    let rising_ref = refhigh[1,points-1] > refhigh[0,points-2]
    let rising_l = lhigh[1,points-1] > lhigh[0,points-2]
    let rising_lb = lbhigh[1,points-1] > lbhigh[0,points-2]
    let window_after = after[1,points-1]
    let ref_edges = sum(rising_ref * window_after)
    meas tran en1_end find v(xdut.en1) at=$&cstop
    meas tran en2_end find v(xdut.en2) at=$&cstop
    meas tran lsel_end find v(lsel) at=$&cstop
    let loop = 1
    let feedback_edges = sum(rising_l * window_after)
    if lsel_end > vmid
      let loop = 2
      let feedback_edges = sum(rising_lb * window_after)
    end
    if (en1_end > vmid) | (en2_end > vmid)
      let enabled = 1
    end
  end
  meas tran vbp_end find v(xdut.vbp) at=$&cstop

  let restarted = 0
  if (t_release > 0) & (enabled = 1) & (ref_edges >= 10) & (feedback_edges >= 10)
    if abs(vbp_release - vbp_preset) < 0.02
      let restarted = 1
    end
  end
  let time_to_ireset_ns = t_assert * 1e9
  let release_ns = t_release * 1e9
  echo ireset_ns_$start = $&time_to_ireset_ns
  echo release_ns_$start = $&release_ns
  echo vbp_release_v_$start = $&vbp_release
  echo vbp_preset_v_$start = $&vbp_preset
  echo loop_$start = $&loop
  echo ref_edges_$start = $&ref_edges
  echo feedback_edges_$start = $&feedback_edges
  echo vbp_end_v_$start = $&vbp_end
  echo restarted_$start = $&restarted
  let runs = runs + 1
end
.endc
.end
