.subckt replica_delay A AB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Y YB VDD VSS

* mux copies
* each copy sets on its own clock and resets on the other, as output_mux does with LSEL low;
* the reset tail is held fully on, since only the rising edge is copied and the set path
* does not see R
xmux A AB VSS VDD MUXED VDD VSS output_mux $ copy of the real mux's set path and load
xmuxb AB A VSS VDD MUXEDB VDD VSS output_mux $ copy of the real mux's set path and load

* trims
xtrim MUXED TRIMMED TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS replica_trim $ the only code dependent part
xtrimb MUXEDB TRIMMEDB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS replica_trim $ matched to xtrim

* driver copies
* a quarter first stage drives an eighth output stage into an eighth of the pad load, and an
* idle eighth restores the first stage's fanout. The fixed trims in the REFCLK path and the
* sampler drive the same quarter first stage, so every trim sees one load.
XM1 DRIVE TRIMMED VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ quarter of the driver first stage, same fanout
XM2 DRIVE TRIMMED VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ quarter of the driver first stage, same fanout
XM3 PAD DRIVE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ eighth of the 16 um output device
XM4 PAD DRIVE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ eighth of the 24 um output device
XM5 IDLE DRIVE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ gate load of a second eighth
XM6 IDLE DRIVE VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ gate load of a second eighth
XC1 PAD VSS cap_cmim w=4.95u l=4.95u $ 37.5 fF, an eighth of the 300 fF pad load
XM7 DRIVEB TRIMMEDB VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ matched to XM1
XM8 DRIVEB TRIMMEDB VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ matched to XM2
XM9 PADB DRIVEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ matched to XM3
XM10 PADB DRIVEB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ matched to XM4
XM11 IDLEB DRIVEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ matched to XM5
XM12 IDLEB DRIVEB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ matched to XM6
XC2 PADB VSS cap_cmim w=4.95u l=4.95u $ matched to XC1

* attenuators
* the real converter sees 0.35 to 0.85 V through 50 ohm, so each pad copy is divided to the
* same levels (0.42 of the swing plus 0.29 of VDD), at 75 uA a divider. The 2.4 kohm source
* slows the converter copy against the pins, and the loop takes that as replica delay, so
* DOUT lands earlier by as much. Narrow rppd keeps their own capacitance small.
XR1 PAD RXINP VSS rppd w=0.5u l=11u $ 5.8 kohm, series arm
XR2 VDD RXINP VSS rppd w=0.5u l=15.6u $ 8.2 kohm, lifts the low level to 0.35 V
XR3 RXINP VSS VSS rppd w=0.5u l=15.6u $ 8.2 kohm, sets the high level to 0.85 V
XR4 PADB RXINN VSS rppd w=0.5u l=11u $ matched to XR1
XR5 VDD RXINN VSS rppd w=0.5u l=15.6u $ matched to XR2
XR6 RXINN VSS VSS rppd w=0.5u l=15.6u $ matched to XR3

* reference path copies without the trim
* no receiver copy loads the dividers, because its gates behind them slowed
* the converter edge by about 40 ps that the real pins, driven from 50 ohm, do not see
xconverter RXINP RXINN CONVERTED VDD VSS cmos_converter $ copy of the REFCLK converter
xfree FREE CONVERTED VDD VSS sg13g2_buf_2 $ the CKFREE buffer load on the real converter
xgate CONVERTED VSS VSS GATED VDD VSS clock_gate $ copy of the reference gate, held open
XM13 FIRST GATED VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ copy of the reference first stage
XM14 FIRST GATED VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ copy of the reference first stage
XM15 Y FIRST VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ copy of the REFCLK driver
XM16 Y FIRST VDD VDD sg13_lv_pmos w=10u l=0.13u ng=6 $ copy of the REFCLK driver
xconverterb RXINN RXINP CONVERTEDB VDD VSS cmos_converter $ matched, inputs swapped
xfreeb FREEB CONVERTEDB VDD VSS sg13g2_buf_2 $ matched to xfree
xgateb CONVERTEDB VSS VSS GATEDB VDD VSS clock_gate $ matched to xgate
XM17 FIRSTB GATEDB VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 $ matched to XM13
XM18 FIRSTB GATEDB VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=1 $ matched to XM14
XM19 YB FIRSTB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ matched to XM15
XM20 YB FIRSTB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=6 $ matched to XM16

* load match
* REFCLK carries about 30 fF more than LCLK (longer wire, second detector, sampler and
* selector clocks). Without it LCLK rose 14 ps faster at tt, which at the detector's
* 0.45 ps of error per ps of edge-rate difference is about 6 ps of loop offset.
XC3 Y VSS cap_cmim w=4.4u l=4.4u $ 30 fF, brings the LCLK edge to the REFCLK edge rate
XC4 YB VSS cap_cmim w=4.4u l=4.4u $ matched to XC3

.ends replica_delay
