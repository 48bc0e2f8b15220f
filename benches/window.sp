vbp window: preset level and the detector's floor and ceiling
.include header.spice
.include stdcells.spice
.include cells.spice

vdd vdd 0 {vdd}

* preset on, for VBP0
vpreset preset 0 {vdd}
xfilter vbp0 preset vdd 0 loop_filter

* detector with a running reset input and a static clock; VBP forced through 1 ohm
vrstn rstn 0 {vdd}
vckfree ckfree 0 0
vforce vbp_src 0 0
rforce vbp_src vbp 1
xwindow rstn ckfree vbp window_ireset vdd 0 reset_controller
cw_ireset window_ireset 0 60f

.control
set wr_singlescale
set wr_vecnames
op
let vbp0 = v(vbp0)
print vbp0
dc vforce 0 1.1 0.005
wrdata window.wave v(vbp) v(xwindow.vbp_ok)
.endc
.end
