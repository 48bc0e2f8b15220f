pump currents, filter capacitance and detector reset pulse for the behavioural model
.include header.spice
.include stdcells.spice
.include cells.spice

.param vstatic=0.6 period=1.876n tedge=60p
.options method=trap

* supplies
vdd vdd 0 {vdd}

* static pumps as in the pdcp bench, the line's replica bias carrying VBP to VBN
vforce force 0 dc {vstatic}
vqup force up_out 0
vqdn force dn_out 0
vlinep linep_src 0 {vdd}
vlinen linen_src 0 {vdd-0.45}
rlinep linep_src line_inp 50
rlinen linen_src line_inn 50
xline line_inp line_inn line_outp line_outn force vbn vdd 0 vcdl
xguard 0 vdd guardp guardn force vbn vdd 0 delay_cell $ stand-in for the selector guard cell
cw_vbn vbn 0 40f
cw_linep line_outp 0 20f $ stand-in for the amplifier inputs and wire
cw_linen line_outn 0 20f $ stand-in for the amplifier inputs and wire
xon on vdd 0 sg13g2_tiehi $ static UP or DN
xup on 0 0 0 up_out vbn vdd 0 charge_pump
xdn 0 on 0 0 dn_out vbn vdd 0 charge_pump

* filter with its preset off, driven for its small-signal capacitance
vfilter filter_src 0 dc {vstatic} ac 1
rfilter filter_src filter 1
xoff filter_off vdd 0 sg13g2_tielo $ preset off
xfilter filter filter_off vdd 0 loop_filter

* detector with REF and FB in phase, so every comparison is a reset pulse
vref ref_src 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
rref ref_src ref_in 50
xref ref ref_in vdd 0 sg13g2_inv_4 $ reference driver stand-in
vfb fb_src 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
rfb fb_src fb_in 50
xfb fb fb_in vdd 0 sg13g2_inv_2 $ replica output stage stand-in
xen en vdd 0 sg13g2_tiehi $ detector enabled
xpd en ref fb up dn vdd 0 phase_detector
xpump up dn 0 0 force vbn vdd 0 charge_pump
cw_ref ref 0 60f
cw_fb fb 0 40f

.control
set noaskquit
@CONTROL@
.endc
.end
