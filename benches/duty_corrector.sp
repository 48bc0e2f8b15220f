duty corrector range: reset against set delay at both ends of the control, both selections

.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.6667n lsel=0 control=0
.options method=trap

vdd vdd 0 {vdd}
vsel lsel 0 {lsel*vdd}

* the mux's control is held at one end of its range by the bench, through a copy of the
* corrector's output resistor, so the reset tail's gate kicks reach the control as in use
vcontrol control_end 0 {control*vdd}
XR1 control_end control 0 rppd w=1u l=8u $ as the corrector's output resistor, about 2 kohm

* clocks from copies of the amplifiers' output inverters
* the swing nodes ramp in 150 ps
vswing swing 0 pulse({vdd} 0 200p 150p 150p {period/2-150p} {period})
vswingb swingb 0 pulse(0 {vdd} 200p 150p 150p {period/2-150p} {period})
XM1 dclk swing 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 $ as the amplifier's output inverter
XM2 dclk swing vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=4 $ as the amplifier's output inverter
XM3 dclkb swingb 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 $ as the amplifier's output inverter
XM4 dclkb swingb vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=4 $ as the amplifier's output inverter
cw_dclk dclk 0 30f $ estimated wire to mux and replica
cw_dclkb dclkb 0 30f $ estimated wire to mux and replica

* replica's set-path copies, for their load on DCLK and DCLKB
* the trims and drivers behind them switch on short RC stages and took about 40 % of the
* deck's CPU, while DCLK and DCLKB see only the copies' gates
xreplica dclk dclkb muxed vdd 0 replica_mux
xreplicab dclkb dclk muxedb vdd 0 replica_mux

* mux, corrector load and driver
* the corrector runs, so FCLK sees its averaging input as in operation; its own output is
* left on a wire of its own
xmux dclk dclkb lsel control fclk vdd 0 output_mux
xcorrector dclk dclkb lsel 0 fclk spare vdd 0 duty_corrector
cw_spare spare 0 10f $ estimated wire from the corrector
cw_fclk fclk 0 20f $ estimated wire to the driver
xdriver fclk dout vdd 0 output_driver
cpad dout 0 300f $ load off the IP

.control
set wr_singlescale
set wr_vecnames
foreach sel 0 1
  alterparam lsel = $sel
  foreach end 0 1
    alterparam control = $end
    reset
    tran 2p 6n 0 2p
    wrdata case_{$sel}_{$end}.txt v(dclk) v(dclkb) v(fclk)
  end
end
.endc
.end
