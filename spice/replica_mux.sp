.subckt replica_mux A B Y VDD VSS

* the output mux's set path with LSEL low: it sets on A and resets on B. The idle selection's
* devices and the reset branch stay as drains on Y, so the set edge sees the mux's load, but
* the reset itself is small, because only the rising edge is copied and a full reset branch
* would load DCLK and DCLKB as much again

* delayed clock and set enable
XM1 DELAYB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM2 DELAYB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's delayed copy of its clock
XM3 DELAYED DELAYB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM4 DELAYED DELAYB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ the mux's delayed copy of its clock
XM5 SET DELAYED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's set enable, select low
XM6 SET DELAYED SETSUPPLY VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low
XM7 SETSUPPLY VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ the mux's set enable, select low

* set stage
XM8 NSET A STACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM9 STACK SET VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the mux's set stage
XM10 NSET A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM11 NSET SET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ the mux's set stage
XM12 Y NSET VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ the mux's set device

* drains of the idle devices
XM13 Y VDD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ drain of the mux's idle set device
XM14 Y VSS IDLE VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ drain of the mux's idle reset branch
XM15 Y VSS SPARE VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ with the reset below, the drain of the mux's reset branch

* small reset
XM16 OTHERB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ delayed copy of the other clock
XM17 OTHERB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ delayed copy of the other clock
XM18 OTHERD OTHERB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ delayed copy of the other clock
XM19 OTHERD OTHERB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ delayed copy of the other clock
XM20 PULSE OTHERD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset pulse
XM21 PULSE OTHERD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset pulse
XM22 Y B RESETSTACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied
XM23 RESETSTACK PULSE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ small reset, only the rising edge is copied

* keeper
XM24 KEEP Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the mux's keeper
XM25 KEEP Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ the mux's keeper
XM26 Y KEEP HOLD VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ the mux's keeper
XM27 HOLD HOLDEN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 $ the mux's keeper
XM28 Y KEEP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ the mux's keeper
XM29 HOLDEN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM30 HOLDEN A HOLDSUPPLY VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low
XM31 HOLDSUPPLY VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ the mux's hold enable, select low

* start state
* The set and the reset pulse leave Y on its keeper while the clocks are held, so Y could
* start high and swallow the first set edge. This weak pull-down holds Y low while B is high,
* as Y is in that half of every cycle, and so through IRESET. It is one device because a
* stack's middle node floats with both clocks' levels against it, and operating points failed.
XM32 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak, moved the steady set edge by under 3 ps at tt
.ends replica_mux
