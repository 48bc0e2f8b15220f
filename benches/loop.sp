closed loop from preset and a reference phase step, whole transistor deck
.include header.spice
.include stdcells.spice
.include cells.spice
.include core.spice

.param period=@PERIOD@ tedge=60p
.param rstn_rise=@RSTN_RISE@

* supplies
vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
* The first pair of sources stops after step_cycles pulses and the second takes
* over phase_step later, so the reference steps late without a PWL table.
.param step_cycles=@STEP_CYCLES@ phase_step=@PHASE_STEP@
.param tswitch={tedge/0.6} thigh={period/2-tedge/0.6}
vclkp clkp_run 0 pulse(0.35 0.85 0 {tswitch} {tswitch} {thigh} {period} {step_cycles})
vclkp_step clkp_src clkp_run pulse(0 0.5 {step_cycles*period+phase_step} {tswitch} {tswitch} {thigh} {period})
vclkn clkn_run 0 pulse(0.85 0.35 0 {tswitch} {tswitch} {thigh} {period} {step_cycles})
vclkn_step clkn_src clkn_run pulse(0 -0.5 {step_cycles*period+phase_step} {tswitch} {tswitch} {thigh} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* resets and trim code 32 from the controller side
vrst_n rst_n_src 0 pwl(0 0 2n 0 2.1n {vdd})
vrstn rstn_src 0 pwl(0 0 {rstn_rise} 0 {rstn_rise+100p} {vdd})
rrst_n rst_n_src rst_n 200
rrstn rstn_src rstn 200
vhigh trim_high 0 {vdd}
rtrim5 trim_high trim5 200
rtrim4 trim4 0 200
rtrim3 trim3 0 200
rtrim2 trim2 0 200
rtrim1 trim1 0 200
rtrim0 trim0 0 200

xdut clkp clkn rst_n rstn trim5 trim4 trim3 trim2 trim1 trim0
+ dout clk lsel inwin early ireset vdd 0 dll_core

* pad load
cdout dout 0 300f

* At ff the run once stopped in lock at 248 ns with a time step too small on IRESET.
* rshunt puts 1 Tohm from every node to ground (1 pA at 1 V) and lets it through.
.options method=trap klu rshunt=1e12
.tran @STEP@ @STOP@

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.wave v(xdut.refclk) v(xdut.lclk) v(xdut.lclkb) v(xdut.vbp) v(lsel) v(inwin) v(clk) v(ireset) v(rstn) v(dout) v(xdut.en1) v(xdut.en2) v(clkp) v(clkn) v(xdut.fclk)
meas tran supply_avg avg i(vdd) from=@SUPPLY_FROM@ to=@SUPPLY_TO@
.endc
.end
