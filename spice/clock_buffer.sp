.subckt clock_buffer CLKP CLKN IRESET ICLK ICLKB REFCLK CKFREE VDD VSS

* receiver
xreceiver CLKP CLKN RXP RXN VDD VSS cml_receiver

* line driver loads
XR1 VDD ICLK VSS rppd w=1u l=6.6u $ 1.8 kohm, 0.45 V swing at 250 uA
XR2 VDD ICLKB VSS rppd w=1u l=6.6u $ 1.8 kohm, 0.45 V swing at 250 uA

* line driver pair and reset hold
XM1 ICLKB RXP PAIR VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ switches fully on the receiver swing
XM2 ICLK RXN PAIR VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ switches fully on the receiver swing
XM3 ICLK VDD HOLD VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ takes the whole tail during reset, so ICLK sits low
XM4 PAIR RESETB STEER VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ steering switch, 50 mV drop
XM5 HOLD HOLDON STEER VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ steering switch, 50 mV drop

* line driver tail and bias
XM6 STEER BIAS VSS VSS sg13_lv_nmos w=12.5u l=0.5u ng=5 $ 6.25x mirror, 250 uA tail
XM7 BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ diode for the 40 uA reference
XR3 VDD BIAS VSS rppd w=0.5u l=30u $ 17 kohm, swing tracks the load resistors
x1 RESETB IRESET VDD VSS sg13g2_inv_2 $ one steering switch, one gate input and the hold inverter

* the hold switch opens from RESETB, after the pair switch has closed, to keep the tail current flowing.
* driven from IRESET, both switches were off for about 100 ps at ss and the first ICLK edge came 33 ps early.
x5 HOLDON RESETB VDD VSS sg13g2_inv_1 $ delays the hold switch by one small gate

* cmos clocks
* the converter takes the pads directly, which keeps the receiver out of the REFCLK path
xconverter CLKP CLKN CONVERTED VDD VSS cmos_converter
x2 GATED CONVERTED RESETB VDD VSS sg13g2_nand2_2 $ holds REFCLK low during reset
x3 REFCLK GATED VDD VSS sg13g2_inv_4 $ drives the 60 fF reference net and eight inputs
x4 CKFREE CONVERTED VDD VSS sg13g2_buf_2 $ two flop clocks plus 20 fF

.ends clock_buffer
