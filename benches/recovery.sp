recovery of the whole core from a VBP driven outside its window at 533 MHz
.include header.spice
.include stdcells.spice
.include cells.spice
.include core.spice

.param period=1.876n tedge=60p
.param tabove=43n tbelow=121n thold=10n stop=200n

.csparam cperiod={period}
.csparam cstop={stop}
.csparam cabove={tabove}
.csparam cbelow={tbelow}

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

* a running loop driven outside its window, above it first and then below it
* The core starts as in use: the operating point sees a stopped clock and holds the core in
* reset, the clock starts, and the reset controller releases IRESET after its count, about
* 35.5 ns at every corner, with the enables up by 41.3 ns. From 43 ns the bench holds VBP at
* 1 V for 10 ns through 50 mS and lets go, and from 121 ns, once the core has restarted,
* it holds VBP at 0.15 V for 10 ns. 1 V lies above the window, where the line stalls and its
* feedback stops, and 0.15 V below the window's floor (about 0.29 V at tt). The pump moved VBP
* back at about 16 mV/ns on 10 pF (0.16 mA) at tt after a short pulse, which against 50 mS
* would shift the held level by about 3 mV (estimate, not measured).
* Both cases run in one process because the start from reset is over a third of a case's cost. The
* first case's tenth feedback edge after its release comes near 117 ns at ss, and the second
* case's near 196 ns.
* Forcing the released state into the reset controller's flops by initial conditions instead
* left an operating point that gmin and source stepping ended differently from corner to
* corner and solver to solver, with IRESET high against its initial condition or no solution
* at all; a 1 ns current pulse of -0.35 V left VBP below the floor for under 2 ns at tt, the
* pump pulled it back, and the floor comparator did not trip.
vabove above 0 pwl(0 0 {tabove} 0 {tabove+50p} 1 {tabove+thold} 1 {tabove+thold+50p} 0)
vbelow below 0 pwl(0 0 {tbelow} 0 {tbelow+50p} 1 {tbelow+thold} 1 {tbelow+thold+50p} 0)
bhold 0 xdut.vbp i = 0.05 * (v(above) * (1.0 - v(xdut.vbp)) + v(below) * (0.15 - v(xdut.vbp)))

* 1 Tohm from every node to ground, because operating points on the extracted line failed without it
.options method=trap klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
let tmax = cperiod / 50
tran $&tmax $&cstop 0 $&tmax
let vmid = 0.5 * v(vdd)[0]
wrdata recovery.wave v(xdut.vbp) v(xdut.vbn) v(ireset) v(xdut.xreset.vbp_ok) v(xdut.refclk) v(xdut.lclk) v(xdut.lclkb) v(lsel) v(xdut.en1) v(xdut.en2) v(xdut.up1) v(xdut.dn1) v(xdut.up2) v(xdut.dn2)
let points = length(time)
let refhigh = v(xdut.refclk) gt vmid
let lhigh = v(xdut.lclk) gt vmid
let lbhigh = v(xdut.lclkb) gt vmid
let rising_ref = refhigh[1,points-1] gt refhigh[0,points-2]
let rising_l = lhigh[1,points-1] gt lhigh[0,points-2]
let rising_lb = lbhigh[1,points-1] gt lbhigh[0,points-2]

* Each case ends where the next begins. Every measured value is reset before its meas,
* because a failed meas keeps the value of the case before.
let index = 0
while index < 2
  if index = 0
    set case = above
    let kick = cabove
    let finish = cbelow
  else
    set case = below
    let kick = cbelow
    let finish = cstop
  end

* detection and release
  let t_assert = -1
  let t_release = -1
  let t_again = finish
  let vbp_release = -1
  let vbp_preset = -1
  let again = 0
  let ireset_at_kick = 2
  let ireset_peak = 0
  let ireset_low = 2
  let ireset_later = 0
* IRESET must have been released before the pulse
  meas tran ireset_at_kick find v(ireset) at=$&kick
  let released = ireset_at_kick lt vmid
  meas tran ireset_peak max v(ireset) from=$&kick to=$&finish
  if (ireset_peak > vmid) & (released = 1)
    let t_up = -1
    meas tran t_up when v(ireset)=$&vmid rise=1 td=$&kick
    let t_assert = t_up
    if t_assert > 0
      meas tran ireset_low min v(ireset) from=$&t_assert to=$&finish
    end
    if (t_assert > 0) & (ireset_low < vmid)
      let t_down = -1
      meas tran t_down when v(ireset)=$&vmid fall=1 td=$&t_assert
      let t_release = t_down
    end
    if t_release > 0
      let t_preset = t_release - cperiod
      let vbp_at = -1
      let ref_at = -1
      meas tran vbp_at find v(xdut.vbp) at=$&t_release
      meas tran ref_at find v(xdut.xfilter.ref) at=$&t_preset
      let vbp_release = vbp_at
      let vbp_preset = ref_at
      meas tran ireset_later max v(ireset) from=$&t_release to=$&finish
      if ireset_later > vmid
        let t_reassert = finish
        meas tran t_reassert when v(ireset)=$&vmid rise=1 td=$&t_release
        let t_again = t_reassert
        let again = 1
      end
    end
  end

* edges at the detectors between the release and any later reset
  let ref_edges = 0
  let feedback_edges = 0
  let enabled = 0
  let loop = 0
  let vbp_top = -1
  if t_release > 0
    let running = (time gt t_release) * (time lt t_again)
    let window_running = running[1,points-1]
    let counted = rising_ref * window_running
    let ref_edges = mean(counted) * length(counted)
    let t_check = t_again - cperiod
    let en1_run = 0
    let en2_run = 0
    let lsel_run = 0
    let vbp_max = -1
    meas tran en1_run find v(xdut.en1) at=$&t_check
    meas tran en2_run find v(xdut.en2) at=$&t_check
    meas tran lsel_run find v(lsel) at=$&t_check
    meas tran vbp_max max v(xdut.vbp) from=$&t_release to=$&t_again
    let vbp_top = vbp_max
    let loop = 1
    let counted = rising_l * window_running
    if lsel_run > vmid
      let loop = 2
      let counted = rising_lb * window_running
    end
    let feedback_edges = mean(counted) * length(counted)
    if (en1_run > vmid) | (en2_run > vmid)
      let enabled = 1
    end
  end
  let vbp_end = -1
  meas tran vbp_end find v(xdut.vbp) at=$&finish

  let restarted = 0
  if (t_release > 0) & (enabled = 1) & (ref_edges ge 10) & (feedback_edges ge 10)
    if abs(vbp_release - vbp_preset) < 0.02
      let restarted = 1
    end
  end
  let time_to_ireset_ns = -1
  if t_assert > 0
    let time_to_ireset_ns = (t_assert - kick) * 1e9
  end
  let release_ns = -1
  if t_release > 0
    let release_ns = (t_release - kick) * 1e9
  end
  echo released_before_$case = $&released
  echo ireset_ns_$case = $&time_to_ireset_ns
  echo release_ns_$case = $&release_ns
  echo vbp_release_v_$case = $&vbp_release
  echo vbp_preset_v_$case = $&vbp_preset
  echo loop_$case = $&loop
  echo ref_edges_$case = $&ref_edges
  echo feedback_edges_$case = $&feedback_edges
  echo vbp_max_v_$case = $&vbp_top
  echo vbp_end_v_$case = $&vbp_end
  echo reasserted_$case = $&again
  echo restarted_$case = $&restarted
  let index = index + 1
end
.endc
.end
