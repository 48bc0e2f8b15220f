ampmux duty cycle through line, swing amplifiers, output mux and output driver at 600 MHz

.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.6667n vbpval=0.55 lsel=0
.options method=trap

* supplies, split so that each group reports its own power
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddm vddm 0 {vdd}
vdds vdds 0 {vdd}
vctl vbp 0 {vbpval}
vsel lsel 0 {lsel*vdd}

* iclk pair at cml levels through 50 ohm
vclkp clkp 0 pulse({vdd-0.45} {vdd} 0 60p 60p {period/2-60p} {period})
vclkn clkn 0 pulse({vdd} {vdd-0.45} 0 60p 60p {period/2-60p} {period})
rclkp clkp iclk 50
rclkn clkn iclkb 50
cw_iclk iclk 0 20f $ estimated wire to the first cell
cw_iclkb iclkb 0 20f $ estimated wire to the first cell

* line
xline iclk iclkb linep linen vbp vbn vdd 0 vcdl
cw_linep linep 0 10f $ estimated wire to the amplifiers
cw_linen linen 0 10f $ estimated wire to the amplifiers

* amplifiers
xamp linep linen dclk vdda 0 swing_amplifier
xampb linen linep dclkb vdda 0 swing_amplifier
cw_dclk dclk 0 30f $ estimated wire to mux and replica
cw_dclkb dclkb 0 30f $ estimated wire to mux and replica

* replica inputs, a mux copy with its select tied stands in for each path
xreplica dclk dclkb 0 lclk_stand vdds 0 output_mux
xreplicab dclkb dclk vdds lclkb_stand vdds 0 output_mux

* mux and driver
xmux dclk dclkb lsel fclk vddm 0 output_mux
cw_fclk fclk 0 20f $ estimated wire to the driver
xdriver fclk dout vddm 0 output_driver
cpad dout 0 300f $ load off the IP

* skew sampler on DOUT, reference from the same clock
xref refclk clkn vdds 0 sg13g2_inv_1 $ stands in for the refclk gate
xsampler dout refclk early vdds 0 skew_sampler

.control
foreach sel 1 2
  if $sel = 1
    alterparam lsel = 0
    set path = dclk
  else
    alterparam lsel = 1
    set path = dclkb
  end
  reset
  tran 5p 14n
  if $sel = 1
    let vdl = v(linep) - v(linen)
  else
    let vdl = v(linen) - v(linep)
  end

  * duty over one cycle after settling
  meas tran frise$sel when v(fclk)=0.6 rise=1 td=10n
  meas tran ffall$sel when v(fclk)=0.6 fall=1 td=frise$sel
  meas tran fnext$sel when v(fclk)=0.6 rise=1 td=ffall$sel
  meas tran drise$sel when v(dout)=0.6 rise=1 td=10n
  meas tran dfall$sel when v(dout)=0.6 fall=1 td=drise$sel
  meas tran dnext$sel when v(dout)=0.6 rise=1 td=dfall$sel
  let duty = 100*(ffall$sel - frise$sel)/(fnext$sel - frise$sel)
  let dutyout = 100*(dfall$sel - drise$sel)/(dnext$sel - drise$sel)
  echo "duty_loop{$sel}_pct = $&duty"
  echo "duty_dout_loop{$sel}_pct = $&dutyout"

  * delays of the selected path on both edges
  meas tran lrise$sel when vdl=0 rise=1 td=10n
  meas tran lfall$sel when vdl=0 fall=1 td=lrise$sel
  meas tran arise$sel when v($path)=0.6 rise=1 td=lrise$sel
  meas tran afall$sel when v($path)=0.6 fall=1 td=lfall$sel
  meas tran mrise$sel when v(fclk)=0.6 rise=1 td=arise$sel
  meas tran mfall$sel when v(fclk)=0.6 fall=1 td=afall$sel
  meas tran trise$sel when v(xdriver.trimmed)=0.6 rise=1 td=mrise$sel
  meas tran tfall$sel when v(xdriver.trimmed)=0.6 fall=1 td=mfall$sel
  meas tran orise$sel when v(dout)=0.6 rise=1 td=mrise$sel
  meas tran ofall$sel when v(dout)=0.6 fall=1 td=mfall$sel
  let amp = 0.5e12*((arise$sel - lrise$sel) + (afall$sel - lfall$sel))
  let ampskew = 1e12*((arise$sel - lrise$sel) - (afall$sel - lfall$sel))
  let mux = 0.5e12*((mrise$sel - arise$sel) + (mfall$sel - afall$sel))
  let trim = 0.5e12*((trise$sel - mrise$sel) + (tfall$sel - mfall$sel))
  let driver = 0.5e12*((orise$sel - mrise$sel) + (ofall$sel - mfall$sel))
  echo "amp_delay_loop{$sel}_ps = $&amp"
  echo "amp_skew_loop{$sel}_ps = $&ampskew"
  echo "mux_delay_loop{$sel}_ps = $&mux"
  echo "trim_delay_loop{$sel}_ps = $&trim"
  echo "driver_delay_loop{$sel}_ps = $&driver"

  * power over three whole periods
  meas tran iamp$sel avg i(vdda) from=8n to=13.0001n
  meas tran imux$sel avg i(vddm) from=8n to=13.0001n
  meas tran vsup$sel avg v(vdd) from=8n to=13.0001n
  let pamp = -1e3*iamp$sel*vsup$sel
  let pmux = -1e3*imux$sel*vsup$sel
  echo "amp_power_loop{$sel}_mw = $&pamp"
  echo "mux_driver_power_loop{$sel}_mw = $&pmux"
end
.endc
.end
