.subckt clock_buffer CLKP CLKN IRESET ICLK ICLKB REFCLK CKFREE VDD VSS

* receiver
xreceiver CLKP CLKN RXP RXN VDD VSS cml_receiver

* line driver loads
XR1 VDD ICLK VSS rppd w=1u l=4.4u $ 1.2 kohm, 0.45 V swing at 375 uA, about 25 ps faster into the first cell than 1.8 kohm
XR2 VDD ICLKB VSS rppd w=1u l=4.4u $ matched to XR1

* line driver pair and reset hold
XM1 ICLKB RXP PAIR VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ switches fully on the receiver swing
XM2 ICLK RXN PAIR VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ switches fully on the receiver swing
XM3 ICLK VDD HOLD VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ takes the whole tail during reset, so ICLK sits low
XM4 PAIR RESETB STEER VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ steering switch, 50 mV drop
XM5 HOLD HOLDON STEER VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ steering switch, 50 mV drop

* line driver tail and bias
XM6 STEER BIAS VSS VSS sg13_lv_nmos w=18.75u l=0.5u ng=5 $ 37.5x mirror, 375 uA tail
XM7 BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ diode for the 10 uA reference
XR3 VDD BIAS VSS rppd w=0.5u l=120u $ 62.5 kohm, 10.4 uA at tt, swing tracks the load resistors
x1 RESETB IRESET VDD VSS sg13g2_inv_2 $ one steering switch and the hold inverter

* the hold switch opens from RESETB, after the pair switch has closed, to keep the tail current flowing.
* driven from IRESET, both switches were off for about 100 ps at ss and the first ICLK edge came 33 ps early.
x5 HOLDON RESETB VDD VSS sg13g2_inv_1 $ delays the hold switch by one small gate

* cmos clocks
* the converter takes the pads directly, which keeps the receiver out of the REFCLK path
xconverter CLKP CLKN CONVERTED VDD VSS cmos_converter
x4 CKFREE CONVERTED VDD VSS sg13g2_buf_2 $ two flop clocks plus 20 fF

* reference gate and trim counterpart
* the mux copy and the first-stage copy give the fixed trim the drive, load and rising edge
* that the replica trim has, so its delay at code 32 cancels against the replica's
xgate CONVERTED VSS IRESET GATED VDD VSS clock_gate $ passes the converter while IRESET is low, holds REFCLK low in reset
xtrim GATED TRIMMED VDD VSS VSS VSS VSS VSS VDD VSS replica_trim $ fixed at code 32
XM8 FIRST TRIMMED VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ the replica's quarter driver first stage
XM9 FIRST TRIMMED VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ the replica's quarter driver first stage
XM10 REFCLK FIRST VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ fanout about 5 into the 60 fF net and eight inputs
XM11 REFCLK FIRST VDD VDD sg13_lv_pmos w=10u l=0.13u ng=6 $ 1.7 ratio for equal edges

.ends clock_buffer
