.subckt replica_delay A AB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Y YB VDD VSS

* mux copies
xmux A AB MUXED VDD VSS replica_mux $ set path of the output mux, loop 1
xmuxb AB A MUXEDB VDD VSS replica_mux $ set path of the output mux, loop 2

* trims
xtrim MUXED TRIMMED TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS replica_trim $ the only code dependent part
xtrimb MUXEDB TRIMMEDB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS replica_trim $ matched to xtrim

* driver copies
* a quarter first stage drives an eighth output stage into an eighth of the pad load, and an
* idle eighth restores the first stage's fanout. The fixed trim in the REFCLK path drives the
* same quarter first stage. The sampler's fixed trim drives a half-size one (0.63 and 1.13 um),
* so it sees a lighter load, and the sampler's balance carries that difference.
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
* same levels (0.42 of the swing plus 0.29 of VDD), at 18 uA a divider. The capacitor across
* the series arm carries the edge past the long resistors' own capacitance, and is sized so
* that in a running 600 MHz clock the converter copy lags the pins by as much as behind the
* earlier 2.4 kohm dividers. The loop takes that lag as replica delay, so DOUT lands earlier
* by as much. The dividers settle more slowly than before, so the first edge after a reset
* comes 10 to 15 ps later at tt and ss and the replica runs about 6 ps slower at 300 MHz.
XR1 PAD RXINP VSS rppd w=0.5u l=44u $ 23 kohm, series arm
XR2 VDD RXINP VSS rppd w=0.5u l=62.4u $ 33 kohm, lifts the low level to 0.35 V
XR3 RXINP VSS VSS rppd w=0.5u l=62.4u $ 33 kohm, sets the high level to 0.85 V
XC5 PAD RXINP cap_cmim w=2.45u l=2.45u $ 9.3 fF, 2.5 um gave the same delay but a time step too small in the select bench at ss
XR4 PADB RXINN VSS rppd w=0.5u l=44u $ matched to XR1
XR5 VDD RXINN VSS rppd w=0.5u l=62.4u $ matched to XR2
XR6 RXINN VSS VSS rppd w=0.5u l=62.4u $ matched to XR3
XC6 PADB RXINN cap_cmim w=2.45u l=2.45u $ matched to XC5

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
