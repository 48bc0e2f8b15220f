* pdcp: phase detector and charge pump, net charge against input offset
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=1.876n offset=0 tenable=0.2n tstart=0.6n vbphold=0.6
.param tedge=60p
.options method=trap

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}

* reference and feedback clocks, 50 ohm into kit inverters
* offset > 0 moves FB ahead of REF
vref ref_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
rref ref_src ref_in 50
x1 REF ref_in vdd_drv 0 sg13g2_inv_4 $ drives REFCLK and its wire
vfb fb_src 0 pulse({vdd} 0 {tstart-offset} {tedge} {tedge} {period/2-tedge} {period})
rfb fb_src fb_in 50
x2 FB fb_in vdd_drv 0 sg13g2_inv_2 $ drives LCLK and its wire
vfbb fbb_src 0 pulse(0 {vdd} {tstart-offset} {tedge} {tedge} {period/2-tedge} {period})
rfbb fbb_src fbb_in 50
x3 FBB fbb_in vdd_drv 0 sg13g2_inv_2 $ LCLKB for the held detector

* enable from the selector
ven en_src 0 pulse({vdd} 0 {tenable} {tedge} {tedge} 1 2)
ren en_src en_in 50
x4 EN en_in vdd_drv 0 sg13g2_inv_1 $ like the selector output
x5 EN2 vdd_drv 0 sg13g2_tielo $ deselected loop

* estimated wire loads, as in dll_core
cw_ref REF 0 60f
cw_fb FB 0 40f
cw_fbb FBB 0 40f

* detectors and pump
xpd1 EN REF FB UP1 DN1 vdd_dut 0 phase_detector
xpd2 EN2 REF FBB UP2 DN2 vdd_dut 0 phase_detector
xpump UP1 DN1 UP2 DN2 PUMP VBN vdd_dut 0 charge_pump

* filter and hold, VBN follows VBP through the line's replica bias
vq PUMP VBP 0
xcf VBP vdd_dut cap_cmim w=81.6u l=81.6u
rhold VBP hold 100k
vhold hold 0 {vbphold}
xbias VBP VBN vdd_drv 0 replica_bias

* static pump currents, own supply
vforce force 0 0.6
vqup force up_out 0
vqdn force dn_out 0
xbias_aux force vbn_aux vdd_aux 0 replica_bias
x6 ON vdd_aux 0 sg13g2_tiehi $ static UP or DN
xup ON 0 0 0 up_out vbn_aux vdd_aux 0 charge_pump
xdn 0 ON 0 0 dn_out vbn_aux vdd_aux 0 charge_pump

.save v(ref) v(fb) v(en) v(up1) v(dn1) v(up2) v(dn2) v(vdd_dut) i(vq) i(vdut) i(vqup) i(vqdn)

.control
set noaskquit

* static currents
op
let half = v(vdd_dut)/2
set vhalf = "$&half"
let supply = v(vdd_dut)
set vsupply = "$&supply"
let up_ua_060 = -i(vqup)*1e6
let dn_ua_060 = i(vqdn)*1e6
let mismatch_pct_060 = 200*(up_ua_060 - dn_ua_060)/(up_ua_060 + dn_ua_060)
echo "up_ua_060 = $&up_ua_060"
echo "dn_ua_060 = $&dn_ua_060"
echo "mismatch_pct_060 = $&mismatch_pct_060"
alter vforce dc = 0.35
op
let up_ua_035 = -i(vqup)*1e6
let dn_ua_035 = i(vqdn)*1e6
echo "up_ua_035 = $&up_ua_035"
echo "dn_ua_035 = $&dn_ua_035"
alter vforce dc = 0.8
op
let up_ua_080 = -i(vqup)*1e6
let dn_ua_080 = i(vqdn)*1e6
echo "up_ua_080 = $&up_ua_080"
echo "dn_ua_080 = $&dn_ua_080"
alter vforce dc = 0.6

* net charge against offset, 533 MHz
setplot const
let points = 5
let offsets = vector(5)
let charges = vector(5)
set slot = 0
foreach shift -100p -25p 0 25p 100p
  alterparam offset = $shift
  reset
  tran 10p 7.5n 0 10p
  meas tran tref when v(ref)=$vhalf rise=3
  meas tran tfb when v(fb)=$vhalf rise=3
  let ta = tref - 0.938e-9
  let tb = ta + 2*1.876e-9
  meas tran qsum integ i(vq) from=$&ta to=$&tb
  let const.offsets[$slot] = (tref - tfb)*1e12
  let const.charges[$slot] = qsum*1e15/2
  if $slot = 2
    meas tran upwidth trig v(up1) val=$vhalf rise=3 targ v(up1) val=$vhalf fall=3
    meas tran dnwidth trig v(dn1) val=$vhalf rise=3 targ v(dn1) val=$vhalf fall=3
    let pulse_up_ps = upwidth*1e12
    let pulse_dn_ps = dnwidth*1e12
    echo "pulse_up_ps = $&pulse_up_ps"
    echo "pulse_dn_ps = $&pulse_dn_ps"
  end
  let next = $slot + 1
  set slot = "$&next"
end
setplot const
let k = 0
while k < points
  let shown_offset = offsets[k]
  let shown_charge = charges[k]
  echo "offset $&shown_offset ps, net charge $&shown_charge fC per cycle"
  let k = k + 1
end

* zero crossing, first sign change from the most negative offset
let found = 0
let k = 0
while k < points - 1
  if found = 0
    if charges[k]*charges[k+1] <= 0
      if charges[k] ne charges[k+1]
        let static_err_ps = offsets[k] - charges[k]*(offsets[k+1] - offsets[k])/(charges[k+1] - charges[k])
        let gain_fc_per_ps = (charges[k+1] - charges[k])/(offsets[k+1] - offsets[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo "static_err_ps = $&static_err_ps"
  echo "gain_fc_per_ps = $&gain_fc_per_ps"
else
  echo "no zero crossing of the net charge between -100 and +100 ps"
end

* arming: EN rises, then a REF edge, then FB 400 ps later
alterparam offset = -400p
alterparam tenable = 2.0n
reset
tran 10p 8n 0 10p
meas tran ten when v(en)=$vhalf rise=1
meas tran up_before max v(up1) from=0 to=$&ten
meas tran dn_before max v(dn1) from=0 to=$&ten
meas tran held_up max v(up2)
meas tran held_dn max v(dn2)
meas tran tref_first when v(ref)=$vhalf rise=1 td=$&ten
meas tran tfb_first when v(fb)=$vhalf rise=1 td=$&ten
meas tran tup_first when v(up1)=$vhalf rise=1 td=$&ten
meas tran tdn_first when v(dn1)=$vhalf rise=1 td=$&ten
let quiet = $vhalf/2
let arm_ok = 0
if up_before < quiet & dn_before < quiet & held_up < quiet & held_dn < quiet
  if tref_first < tfb_first & tup_first > tfb_first & tup_first < tdn_first
    let arm_ok = 1
  end
end
echo "arm_ok = $&arm_ok"

* power at 600 MHz near zero error
alterparam period = 1.6667n
alterparam offset = 0
alterparam tenable = 0.2n
reset
tran 10p 8n 0 10p
meas tran tp0 when v(ref)=$vhalf rise=3
meas tran tp1 when v(ref)=$vhalf rise=5
meas tran idut avg i(vdut) from=$&tp0 to=$&tp1
let power_uw = -idut*$vsupply*1e6
echo "power_uw = $&power_uw"
.endc
.end
