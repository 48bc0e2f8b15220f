line stall above the reset controller's window ceiling

.include header.spice
.include stdcells.spice
.include cells.spice

.options method=trap

* line copy at 300 MHz
.param vstall=0.5 lineper=3.3333n
vline vline 0 {vdd}
vstall stall_vbp 0 {vstall}
vlinep stall_clkp 0 pulse({vdd-0.45} {vdd} 0 60p 60p {lineper/2-60p} {lineper})
vlinen stall_clkn 0 pulse({vdd} {vdd-0.45} 0 60p 60p {lineper/2-60p} {lineper})
rlinep stall_clkp stall_inp 50
rlinen stall_clkn stall_inn 50
xline stall_inp stall_inn stall_p stall_n stall_vbp stall_vbn vline 0 vcdl
xamp stall_p stall_n stall_dclk vline 0 swing_amplifier
xampb stall_n stall_p stall_dclkb vline 0 swing_amplifier
cw_linep stall_p 0 10f $ estimated wire, as in dll_core
cw_linen stall_n 0 10f $ estimated wire, as in dll_core
cw_dclk stall_dclk 0 60f $ stand-in for mux and replica inputs with 150 um of wire
cw_dclkb stall_dclkb 0 60f $ stand-in for mux and replica inputs with 150 um of wire

.control
* bisection from 0.1 V below to 0.2 V above the ceiling
* the line counts as stalled once its output swing falls below 100 mV in either direction
let ceiling = @CEILING@
let bound = ceiling - 0.1
set low = "$&bound"
let bound = ceiling + 0.2
set high = "$&bound"
repeat 7
  let level = ($low + $high) / 2
  alterparam vstall = $&level
  reset
  tran 20p 24n 0 20p
  let swing = v(stall_p) - v(stall_n)
  meas tran peak max swing from=17n to=24n
  meas tran trough min swing from=17n to=24n
  let level = ($low + $high) / 2
  if (peak > 0.1) & (trough < -0.1)
    set low = "$&level"
  else
    set high = "$&level"
  end
end
let line_stall_v = ($low + $high) / 2
let ceiling_margin_mv = (line_stall_v - ceiling) * 1000
echo line_stall_v = $&line_stall_v
echo ceiling_margin_mv = $&ceiling_margin_mv
.endc

.end
