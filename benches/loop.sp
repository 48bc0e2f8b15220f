closed loop from preset, whole transistor deck
.include header.spice
.include stdcells.spice
.include cells.spice
.include core.spice

.param period=@PERIOD@ tedge=60p
.param rstn_rise=@RSTN_RISE@

* supplies
vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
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
wrdata loop.wave v(xdut.refclk) v(xdut.lclk) v(xdut.lclkb) v(xdut.vbp) v(lsel) v(inwin) v(clk) v(ireset) v(rstn) v(dout) v(xdut.en1) v(xdut.en2) v(clkp) v(clkn)
meas tran supply_avg avg i(vdd) from=@STOP@*0.8 to=@STOP@
.endc
.end
