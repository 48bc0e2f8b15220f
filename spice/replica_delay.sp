.subckt replica_delay A AB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Y YB VDD VSS

* mux copies
* each copy is the output mux's set path with LSEL low, sets on its own clock and resets on
* the other. The idle selection's devices and the reset branch stay as drains on the output,
* so the set edge sees the mux's load, but the reset itself is small, because only the rising
* edge is copied and a full reset branch would load DCLK and DCLKB as much again
XM21 DELAYB1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM22 DELAYB1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM23 DELAYED1 DELAYB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM24 DELAYED1 DELAYB1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM25 SET1 DELAYED1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's set enable, select low
XM26 SET1 DELAYED1 SETSUPPLY1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low
XM27 SETSUPPLY1 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low
XM28 NSET1 A STACK1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM29 STACK1 SET1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM30 NSET1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM31 NSET1 SET1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM32 MUXED NSET1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ the mux's set device
XM33 MUXED VDD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ drain of the mux's idle set device
XM34 MUXED VSS IDLE1 VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ drain of the mux's idle reset branch
XM35 MUXED VSS SPARE1 VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ with the reset below, the drain of the mux's reset branch
XM36 OTHERB1 AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ delayed copy of the other clock
XM37 OTHERB1 AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ delayed copy of the other clock
XM38 OTHERD1 OTHERB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ delayed copy of the other clock
XM39 OTHERD1 OTHERB1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ delayed copy of the other clock
XM40 PULSE1 OTHERD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset pulse
XM41 PULSE1 OTHERD1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset pulse
XM42 MUXED AB RESETSTACK1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied
XM43 RESETSTACK1 PULSE1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied
XM44 KEEP1 MUXED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's keeper
XM45 KEEP1 MUXED VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's keeper
XM46 MUXED KEEP1 HOLD1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's keeper
XM47 HOLD1 HOLDEN1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's keeper
XM48 MUXED KEEP1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ the mux's keeper
XM49 HOLDEN1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM50 HOLDEN1 A HOLDSUPPLY1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM51 HOLDSUPPLY1 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low

XM52 DELAYB2 AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM53 DELAYB2 AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM54 DELAYED2 DELAYB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM55 DELAYED2 DELAYB2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM56 SET2 DELAYED2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's set enable, select low
XM57 SET2 DELAYED2 SETSUPPLY2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low
XM58 SETSUPPLY2 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low
XM59 NSET2 AB STACK2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM60 STACK2 SET2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM61 NSET2 AB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM62 NSET2 SET2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM63 MUXEDB NSET2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ the mux's set device
XM64 MUXEDB VDD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ drain of the mux's idle set device
XM65 MUXEDB VSS IDLE2 VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ drain of the mux's idle reset branch
XM66 MUXEDB VSS SPARE2 VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ with the reset below, the drain of the mux's reset branch
XM67 OTHERB2 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ delayed copy of the other clock
XM68 OTHERB2 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ delayed copy of the other clock
XM69 OTHERD2 OTHERB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ delayed copy of the other clock
XM70 OTHERD2 OTHERB2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ delayed copy of the other clock
XM71 PULSE2 OTHERD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset pulse
XM72 PULSE2 OTHERD2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset pulse
XM73 MUXEDB A RESETSTACK2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied
XM74 RESETSTACK2 PULSE2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied
XM75 KEEP2 MUXEDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's keeper
XM76 KEEP2 MUXEDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's keeper
XM77 MUXEDB KEEP2 HOLD2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's keeper
XM78 HOLD2 HOLDEN2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's keeper
XM79 MUXEDB KEEP2 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ the mux's keeper
XM80 HOLDEN2 AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM81 HOLDEN2 AB HOLDSUPPLY2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM82 HOLDSUPPLY2 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low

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
