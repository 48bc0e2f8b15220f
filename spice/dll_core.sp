.subckt dll_core CLKP CLKN RST_N RSTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT CLK LSEL INWIN EARLY IRESET VDD VSS

* input and reset
xbuffer CLKP CLKN IRESET ICLK ICLKB REFCLK CKFREE VDD VSS clock_buffer
xreset RSTN CKFREE VBP IRESET VDD VSS reset_controller
xdivider CKFREE RST_N CLK VDD VSS clock_divider

* line and output
xline ICLK ICLKB LINEP LINEN VBP VBN VDD VSS vcdl
xamp LINEP LINEN DCLK VDD VSS swing_amplifier
xampb LINEN LINEP DCLKB VDD VSS swing_amplifier
xmux DCLK DCLKB LSEL RESET FCLK VDD VSS output_mux
xcorrector DCLK DCLKB LSEL IRESET FCLK RESET VDD VSS duty_corrector
xdriver FCLK DOUT VDD VSS output_driver

* replica and loop
xreplica DCLK DCLKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LCLK LCLKB VDD VSS replica_delay
xselect IRESET REFCLK LCLK LCLKB VBP VBN LSEL EN1 EN2 VDD VSS loop_selector
xpd1 EN1 REFCLK LCLK UP1 DN1 VDD VSS phase_detector
xpd2 EN2 REFCLK LCLKB UP2 DN2 VDD VSS phase_detector
xpump UP1 DN1 UP2 DN2 VBP VBN VDD VSS charge_pump
xfilter VBP IRESET VDD VSS loop_filter

* status samplers
xmonitor REFCLK LCLK LCLKB LSEL INWIN VDD VSS lock_monitor
xsampler DOUT REFCLK EARLY VDD VSS skew_sampler

* estimated routes between blocks, 0.2 fF/um of minimum-width metal 2
* The drawn line brings its own wiring in its extraction, so these stop at its ports.
cw_iclk ICLK VSS 20f $ 100 um to the first cell
cw_iclkb ICLKB VSS 20f $ 100 um to the first cell
cw_refclk REFCLK VSS 60f $ 300 um, fans out to detectors, selector, monitor, sampler
cw_ckfree CKFREE VSS 20f $ 100 um to reset controller and divider
cw_linep LINEP VSS 10f $ 50 um to the amplifiers
cw_linen LINEN VSS 10f $ 50 um to the amplifiers
cw_dclk DCLK VSS 30f $ 150 um to mux and replica
cw_dclkb DCLKB VSS 30f $ 150 um to mux and replica
cw_fclk FCLK VSS 20f $ 100 um to the driver
cw_reset RESET VSS 10f $ 50 um from the corrector to the mux
cw_lclk LCLK VSS 40f $ 200 um to detector, selector, monitor
cw_lclkb LCLKB VSS 40f $ 200 um to detector, selector, monitor
cw_vbp VBP VSS 40f $ 200 um shielded control line
cw_vbn VBN VSS 40f $ 200 um shielded control line
cw_ireset IRESET VSS 40f $ 200 um to buffer, selector, filter
.ends dll_core
