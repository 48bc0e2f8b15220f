clock divider period and synchronous reset release

.include header.spice
.include stdcells.spice
.include cells.spice

.options method=trap

.param per=1.6667n edge=60p trst=7.77n
.csparam cper={per}
.csparam ctrst={trst}
.csparam cvdd={vdd}

* clock source, complemented by the kit inverter
vclock source 0 pulse({vdd} 0 0.5n {edge} {edge} {per/2-edge} {per})
rsource source gate 50
vdd vdd 0 {vdd}
xdriver CKFREE gate vdd 0 sg13g2_inv_2 $ stand-in for the clock buffer's CKFREE stage

vrst rst_source 0 pwl(0 0 {trst-40p} 0 {trst+40p} {vdd})
rrst rst_source RST_N 50

* device under test on its own supply
vdut vdut 0 {vdd}
xdut CKFREE RST_N CLK vdut 0 clock_divider

* CKFREE loads
xreset1 r1 CKFREE vdd 0 sg13g2_inv_1 $ stand-in for the reset controller clock inverter
xreset2 r2 CKFREE vdd 0 sg13g2_inv_1 $ stand-in for the reset controller clock gate and discharge device
xreset3 r3 CKFREE vdd 0 sg13g2_inv_1 $ stand-in for the reset controller clock gate and discharge device
cw_ckfree CKFREE 0 20f $ estimated wire, as in dll_core

* CLK loads
xroot root CLK vdd 0 sg13g2_buf_8 $ stand-in for the root buffer of the controller clock tree
cw_clk CLK 0 50f $ estimated 250 um to the controller

.control
let vmid = 0.5 * cvdd
let tmax = cper / 50
let t_end = ctrst + 24 * cper
tran 5p $&t_end 0 $&tmax
set label = 600
set pass = 0
repeat 2
  let vmid = 0.5 * cvdd
  let t_end = ctrst + 24 * cper

  * reset held low
  meas tran reset_peak max v(clk) from=0 to=$&ctrst

  * first edge after release against a settled edge
  meas tran t_first when v(clk)=$&vmid rise=1 td=$&ctrst
  meas tran t_fifth when v(clk)=$&vmid rise=5 td=$&ctrst
  meas tran t_fifth_fall when v(clk)=$&vmid fall=5 td=$&ctrst
  let t_back = t_first - cper
  meas tran t_first_clock when v(ckfree)=$&vmid rise=1 td=$&t_back
  let t_back = t_fifth - cper
  meas tran t_fifth_clock when v(ckfree)=$&vmid rise=1 td=$&t_back
  let period = (t_fifth - t_first) / 4
  let clk_period_ns = period * 1e9
  let ratio = period / cper
  let duty = (t_fifth_fall - t_fifth) / period * 100
  let release_cycles = (t_first - ctrst) / cper
  let first_edge_error_ps = ((t_first - t_first_clock) - (t_fifth - t_fifth_clock)) * 1e12
  let quiet = 0
  if reset_peak < 0.1 * cvdd
    let quiet = 1
  end
  meas tran i_run avg i(vdut) from=$&t_first to=$&t_fifth
  let power_uw = -i_run * cvdd * 1e6

  echo clk_period_ns_$label = $&clk_period_ns
  echo clk_ratio_$label = $&ratio
  echo clk_duty_pct_$label = $&duty
  echo release_cycles_$label = $&release_cycles
  echo first_edge_error_ps_$label = $&first_edge_error_ps
  echo quiet_in_reset_$label = $&quiet
  echo power_uw_$label = $&power_uw

  if $pass = 0
    alterparam per=3.3333n
    alterparam trst=13.21n
    reset
    let tmax = cper / 50
    let t_end = ctrst + 24 * cper
    tran 5p $&t_end 0 $&tmax
    set label = 300
  end
  set pass = 1
end
.endc

.end
