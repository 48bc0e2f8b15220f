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
.csparam cvdd={vdd}

.control
set wr_singlescale
set wr_vecnames
op
let vbp0 = v(vbp0)
print vbp0
dc vforce 0 1.1 0.005
wrdata window.wave v(vbp) v(xwindow.vbp_ok)

* fine sweeps across each edge, placed from the coarse one
* Each starts where the detector has a single state, because the ceiling has hysteresis.
* The coarse edges lie within 5 mV of the fine ones and the release at most 10 mV below
* the ceiling where the hysteresis row holds, so the ceiling's sweeps reach 20 mV below
* its coarse edge and 10 mV above it. They keep the 0.2 mV grid of the wider sweeps, whose ends they shared
* at tt to within 0.01 mV.
let vmid = 0.5 * cvdd
meas dc coarse_floor when v(xwindow.vbp_ok)=$&vmid rise=1
meas dc coarse_ceiling when v(xwindow.vbp_ok)=$&vmid fall=1
let bound = coarse_floor - 0.010
set floor_low = "$&bound"
let bound = coarse_floor + 0.010
set floor_high = "$&bound"
let bound = coarse_ceiling - 0.020
set ceiling_low = "$&bound"
let bound = coarse_ceiling + 0.010
set ceiling_high = "$&bound"
dc vforce $floor_low $floor_high 0.2m
wrdata window_floor.wave v(vbp) v(xwindow.vbp_ok)
dc vforce $ceiling_low $ceiling_high 0.2m
wrdata window_up.wave v(vbp) v(xwindow.vbp_ok)
dc vforce $ceiling_high $ceiling_low -0.2m
wrdata window_down.wave v(vbp) v(xwindow.vbp_ok)
.endc
.end
