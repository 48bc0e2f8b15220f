.subckt skew_sampler DOUT REFCLK EARLY VDD VSS

* mid-supply reference for the converter
XR1 VDD MID VSS rppd w=0.5u l=80u $ 41.7 kohm, 14.4 uA through the divider
XR2 MID VSS VSS rppd w=0.5u l=80u $ matched to XR1
XC1 MID VSS cap_cmim w=20u l=20u $ 600 fF, the converter pair kicks the reference on every edge

* attenuator to the CLKP levels
* DOUT is brought down to the 0.35 to 0.85 V of CLKP, which the converter copy compares with
* the mid-supply reference, so the copy sees half the pins' overdrive. At ss and -40 C its tail
* then starves in the low phase and EARLY sticks high. A reference at 0.71 of VDD cured that,
* but the power bench at tt then read 0.12 mW more at code 8, over the limit, so it was not kept.
* The capacitor across the series arm carries the edge past the long resistors' own capacitance,
* and is sized so that the balance at tt stays where the earlier 1.7 kohm source put it.
XR3 DOUT ATTENUATED VSS rppd w=0.5u l=30u $ 15.7 kohm series, 0.42 gain with the pair below
XR4 VDD ATTENUATED VSS rppd w=0.5u l=42.4u $ 22.1 kohm, lifts the low level to 0.35 V
XR5 ATTENUATED VSS VSS rppd w=0.5u l=42.4u $ 22.1 kohm, sets the high level to 0.85 V
XC2 DOUT ATTENUATED cap_cmim w=1.94u l=1.94u $ 6 fF, balance -0.8 ps at tt but +12.2 ps at ss and -5.5 ps at ff

* copy of the reference path
* no receiver copy loads the attenuator, because its gate behind the attenuator slowed this path by 50 ps
xconverter ATTENUATED MID CONVERTED VDD VSS cmos_converter
xfree FREE CONVERTED VDD VSS sg13g2_buf_2 $ the CKFREE buffer load on the real converter
xgate CONVERTED VSS VSS GATED VDD VSS clock_gate $ copy of the reference gate, held open
xtrim GATED TRIMMED VDD VSS VSS VSS VSS VSS VDD VSS replica_trim $ copy of the fixed trim at code 32
XM3 FIRST TRIMMED VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 $ half of the reference first stage
XM4 FIRST TRIMMED VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 $ half of the reference first stage
XM5 SEEN FIRST VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ half of the REFCLK driver
XM6 SEEN FIRST VDD VDD sg13_lv_pmos w=5u l=0.13u ng=3 $ half of the REFCLK driver

* half of the reference fan-out
* the first stage, driver, inputs and wire after the fixed trim are copied at half scale,
* which keeps their delay at half the current. The trim then sees a lighter load than its
* counterpart in the REFCLK path, and the balance bench carries that difference.
x3 PD1 SEEN VDD VDD VDD VSS sg13g2_dfrbpq_1 $ detector 1 input
x4 PD2 SEEN VDD VDD VDD VSS sg13g2_dfrbpq_1 $ detector 2 input
x8 SELECT4 SELECT4B SEEN VDD VDD VDD VSS sg13g2_dfrbp_1 $ selector release flop clock
XM1 VSS SEEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ half the gate load of the sampler latch tail
XM2 VDD SEEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ half the gate load of the two sampler latch precharge devices
cw_seen SEEN VSS 30f $ half the estimated 300 um reference net

* decision
* the latch takes its data about 45 ps after the clock edge at tt, so the data pair is delayed
* by two inverters to put the balance back near zero, and a mid-supply threshold is not used
* because it leaves the reference side of the latch too weak
x10 SEENB SEEN VDD VSS sg13g2_inv_1 $ complement for the latch, first matched stage
x11 SEENLATE SEENB VDD VSS sg13g2_inv_1 $ second matched stage
xlatch REFCLK SEENLATE SEENB EARLY VDD VSS sense_latch

.ends skew_sampler
