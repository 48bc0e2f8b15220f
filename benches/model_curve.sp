delay curve for the behavioural model, open loop at code 32
.include header.spice
.include stdcells.spice
.include cells.spice

.param period=@PERIOD@ tedge=60p
.param release={0.5*period+0.15*period}

* supplies
vdd vdd 0 {vdd}

* input clock through 50 ohm, 0.35 to 0.85 V each side
vclkp clkp_src 0 pulse(0.35 0.85 0 {tedge/0.6} {tedge/0.6} {0.5*period-tedge/0.6} {period})
vclkn clkn_src 0 pulse(0.85 0.35 0 {tedge/0.6} {tedge/0.6} {0.5*period-tedge/0.6} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* release in the low phase, code 32
vireset ireset_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rireset ireset_src ireset 200
vhigh high 0 {vdd}
rt5 high trim5 200
rt4 trim4 0 200
rt3 trim3 0 200
rt2 trim2 0 200
rt1 trim1 0 200
rt0 trim0 0 200

* input to LCLK, with the mux on DCLK and DCLKB
xbuffer clkp clkn ireset iclk iclkb refclk ckfree vdd 0 clock_buffer
xline iclk iclkb linep linen vbp vbn vdd 0 vcdl
xamp linep linen dclk vdd 0 swing_amplifier
xampb linen linep dclkb vdd 0 swing_amplifier
xmux dclk dclkb 0 reset fclk vdd 0 output_mux
xcorrector dclk dclkb 0 ireset fclk reset vdd 0 duty_corrector
xdriver fclk dout vdd 0 output_driver
cdout dout 0 300f
xreplica dclk dclkb trim5 trim4 trim3 trim2 trim1 trim0 lclk lclkb vdd 0 replica_delay
xfilter vbp preset_off vdd 0 loop_filter
xpreset_off preset_off vdd 0 sg13g2_tielo $ filter preset held off, the level is forced

* detectors as loads, the other clock inputs as stand-ins as in the pdcp bench
xpd1 0 refclk lclk up1 dn1 vdd 0 phase_detector
xpd2 0 refclk lclkb up2 dn2 vdd 0 phase_detector
xrefsel1 refsel1 refclk 0 vdd 0 sg13g2_nor2_1 $ selector race clock
xrefsel2 refsel2 refclk 0 vdd 0 sg13g2_nor2_1 $ selector counter clock
xrefmon refmon refclk vdd vdd 0 sg13g2_nand2_1 $ monitor reference input
xrefsample refclk 0 0 refsample vdd 0 sense_latch $ sampler clock
xfbsel fbsel lclk 0 vdd 0 sg13g2_nor2_2 $ selector input
xfbmon fbmon lclk vdd vdd 0 sg13g2_nand2_1 $ monitor feedback input
xfbbsel fbbsel lclkb 0 vdd 0 sg13g2_nor2_2 $ selector input
xfbbmon fbbmon lclkb vdd vdd 0 sg13g2_nand2_1 $ monitor feedback input
xckfree_inv ckfree_b ckfree vdd 0 sg13g2_inv_1 $ reset controller clock inverter
xckfree_gate count_clock ckfree 0 vdd 0 sg13g2_lgcp_1 $ hold counter clock gate

* estimated wire loads as in dll_core
cw_iclk iclk 0 20f
cw_iclkb iclkb 0 20f
cw_refclk refclk 0 60f
cw_ckfree ckfree 0 20f
cw_linep linep 0 10f
cw_linen linen 0 10f
cw_dclk dclk 0 30f
cw_dclkb dclkb 0 30f
cw_fclk fclk 0 20f
cw_lclk lclk 0 40f
cw_lclkb lclkb 0 40f
cw_vbp vbp 0 40f
cw_vbn vbn 0 40f

* VBP held through 100 ohm into the filter capacitor from the operating point on
vhold vbp_src 0 0.5
rhold vbp_src vbp 100

* 1 Tohm from every node to ground, because operating points on the extracted line failed without it
.options method=trap klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(refclk) v(lclk) v(lclkb) v(vbp) v(vbn) v(iclk) v(iclkb) v(linep) v(linen)
@CONTROL@
.endc
.end
