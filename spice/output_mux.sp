.subckt output_mux A B SEL R Y VDD VSS
* R is the gate of the reset branch's controlled tail, driven by the duty corrector

* select decode
XM1 SELB SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ static, small
XM2 SELB SEL VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 $ balanced static inverter

* delayed copies for the pulse enables
XM3 ADB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on the clock
XM4 ADB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ light load on the clock
XM5 AD ADB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel sets the pulse width
XM6 AD ADB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long channel sets the pulse width
XM7 BDB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ copy for B
XM8 BDB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ copy for B
XM9 BD BDB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ copy for B
XM10 BD BDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ copy for B

* pulse enables
* each enable is high while its clock has been low for a while and falls a pulse width after
* the clock rises, so a set or reset branch is never on when the opposite edge arrives
XM11 SETA SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SEL and AD
XM12 SETA AD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SEL and AD
XM13 SETA AD SETAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of SEL and AD
XM14 SETAS SEL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of SEL and AD
XM15 SETB SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SELB and BD
XM16 SETB BD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SELB and BD
XM17 SETB BD SETBS VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of SELB and BD
XM18 SETBS SELB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of SELB and BD
XM19 RESETB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SEL and BD
XM20 RESETB BD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SEL and BD
XM21 RESETB BD RESETBS VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drives the 8 um enable
XM22 RESETBS SEL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drives the 8 um enable
XM23 RESETA SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SELB and AD
XM24 RESETA AD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of SELB and AD
XM25 RESETA AD RESETAS VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drives the 8 um enable
XM26 RESETAS SELB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ drives the 8 um enable

* set path A, loop 1
XM27 NA A ASTACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ as the plain mux, data device next to NA
XM28 ASTACK SETA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ matches the data device
XM29 NA A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ same width as each stacked device
XM30 NA SETA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ ends the set pulse
XM31 Y NA VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ set device, wider than the plain mux's for the reset drains on Y

* set path B, loop 2
XM32 NB B BSTACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM33 BSTACK SETB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of path A
XM34 NB B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ copy of path A
XM35 NB SETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ copy of path A
XM36 Y NB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ copy of path A

* reset branches
* the deselected clock pulls Y down in one stage, so the reset can lead the two-stage set;
* R sets the shared tail's current, and with it the reset's delay
XM37 Y B BRESET VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ clock on top switches at once into a discharged node
XM38 BRESET RESETB TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ reset pulse
XM39 Y A ARESET VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ copy for loop 2
XM40 ARESET RESETA TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ copy for loop 2
XM41 TAIL R VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16 $ controlled tail, the fast end
XM42 TAIL VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ floor current, the slow end

* keeper
* the hold-low stack opens as the selected clock rises, before the set device pulls, so it
* barely fights a set; the hold-high device is weak enough that the slowest reset still wins
XM43 KEEP Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ sense inverter, threshold set high
XM44 KEEP Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ so the hold starts early in a slow reset
XM45 Y KEEP HOLD VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ finishes a slow reset before the next set
XM46 HOLD HOLDA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ on while A is low, loop 1
XM47 HOLD HOLDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ on while B is low, loop 2
XM48 Y KEEP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ weak hold
XM49 HOLDA A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor of SEL and A, fast fall
XM50 HOLDA SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor of SEL and A
XM51 HOLDA A HOLDAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nor of SEL and A
XM52 HOLDAS SEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nor of SEL and A
XM53 HOLDB B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor of SELB and B
XM54 HOLDB SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor of SELB and B
XM55 HOLDB B HOLDBS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nor of SELB and B
XM56 HOLDBS SELB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ nor of SELB and B
.ends output_mux
