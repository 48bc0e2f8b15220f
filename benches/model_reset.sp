missing-clock detection of the reset controller for the behavioural model

.include header.spice
.include stdcells.spice
.include cells.spice

.options method=trap

* 600 MHz, eight cycles, a pause high, four cycles, a pause low and two cycles
.param per=1.6667n edge=60p pause=12n td0=0.5n
.param r0={td0+7*per+edge/2} a0={r0+per/4}
.param td1={r0+pause-edge/2}
.param r1={td1+3*per+edge/2} a1={r1+per/4}
.param td2={r1+pause-edge/2}
.param finish={td2+2*per}

.csparam cper={per}
.csparam cvdd={vdd}
.csparam cr0={r0}
.csparam cr1={r1}
.csparam cfinish={finish}

* clock segments, each starting at the level of the pause before it
vp0 p0 0 pulse(0 {vdd} {td0} {edge} {edge} {per/2-edge} {per})
vp1 p1 0 pulse({vdd} 0 {td1} {edge} {edge} {per/2-edge} {per})
vp2 p2 0 pulse(0 {vdd} {td2} {edge} {edge} {per/2-edge} {per})

* the complement of the wanted CKFREE, because the driver inverts it
bclock source 0 v = {vdd} - (
+ time < {a0} ? v(p0) : time < {td1-50p} ? {vdd} :
+ time < {a1} ? v(p1) : time < {td2-50p} ? 0 : v(p2))
rsource source gate 50
vdd vdd 0 {vdd}
xdriver CKFREE gate vdd 0 sg13g2_inv_2 $ stand-in for the clock buffer's CKFREE stage

vrstn rstn_source 0 {vdd}
rrstn rstn_source RSTN 50

* device under test on its own supply, VBP inside the window
vdut vdut 0 {vdd}
xdut RSTN CKFREE VBP IRESET vdut 0 reset_controller
vvbp vbp_source 0 0.5
rvbp vbp_source VBP 1k
cw_vbp VBP 0 40f $ estimated wire, as in dll_core

* CKFREE loads
xdivider1 d1 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider2 d2 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider3 d3 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
xdivider4 d4 CKFREE vdd 0 sg13g2_inv_1 $ same input as one divider flop clock pin
cw_ckfree CKFREE 0 20f $ estimated wire, as in dll_core

* IRESET loads
xselector_in s1 IRESET vdd 0 sg13g2_inv_1 $ copy of the selector reset inverter
xbuffer_in s2 IRESET vdd 0 sg13g2_inv_2 $ stand-in for the clock buffer gate
xfilter_in s3 IRESET vdd 0 sg13g2_inv_2 $ stand-in for the loop filter preset switch
xstatus_in s4 IRESET vdd 0 sg13g2_inv_1 $ stand-in for the controller's synchroniser
cw_ireset IRESET 0 40f $ estimated wire, as in dll_core

.control
let vmid = 0.5 * cvdd
let tmax = cper / 50
tran 5p $&cfinish 0 $&tmax

* last edge to the counter's clear, and the clear's level as each pause starts
let k = 0
compose starts values $&cr0 $&cr1
foreach name high low
  let t_stop = starts[k]
  let t_edge = t_stop - cper / 4
  let t_last = -1
  let t_detect = -1
  meas tran t_last when v(ckfree)=$&vmid cross=1 td=$&t_edge
  meas tran t_detect when v(xdut.clear_n)=$&vmid fall=1 td=$&t_stop
  meas tran armed find v(xdut.clear_n) at=$&t_stop
  let detect = (t_detect - t_last) * 1e9
  if (t_last < 0) | (t_detect < 0)
    let detect = -1
  end
  echo -n detect_$name
  echo _ns = $&detect
  echo -n armed_$name
  echo _v = $&armed
  let k = k + 1
end
.endc

.end
