supply power in lock at 600 MHz, whole transistor deck
.include header.spice
.include stdcells.spice
.include cells.spice
.include core.spice

.param period=@PERIOD@ tedge=60p
.param rstn_rise=@RSTN_RISE@
.param @BITS@

* supplies
vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {period/2-tedge/0.6} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* resets and trim code from the controller side
vrst_n rst_n_src 0 pwl(0 0 2n 0 2.1n {vdd})
vrstn rstn_src 0 pwl(0 0 {rstn_rise} 0 {rstn_rise+100p} {vdd})
rrst_n rst_n_src rst_n 200
rrstn rstn_src rstn 200
vt5 t5_src 0 {b5*vdd}
vt4 t4_src 0 {b4*vdd}
vt3 t3_src 0 {b3*vdd}
vt2 t2_src 0 {b2*vdd}
vt1 t1_src 0 {b1*vdd}
vt0 t0_src 0 {b0*vdd}
rt5 t5_src trim5 200
rt4 t4_src trim4 200
rt3 t3_src trim3 200
rt2 t2_src trim2 200
rt1 t1_src trim1 200
rt0 t0_src trim0 200

xdut clkp clkn rst_n rstn trim5 trim4 trim3 trim2 trim1 trim0
+ dout clk lsel inwin early ireset vdd 0 dll_core

* pad load
cdout dout 0 300f

* 1 Tohm from every node to ground, because operating points on the extracted line failed without it
.options method=trap klu rshunt=1e12
.tran @STEP@ @STOP@

.control
set wr_singlescale
set wr_vecnames
run
wrdata power.wave v(xdut.refclk) v(xdut.lclk) v(xdut.lclkb) v(xdut.vbp) v(xdut.en1) v(xdut.en2) v(lsel) v(ireset)
meas tran supply_avg avg i(vdd) from=@FROM@ to=@STOP@
.endc
.end
