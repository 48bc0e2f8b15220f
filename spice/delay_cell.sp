.subckt delay_cell INP INN OUTP OUTN VBP VBN VDD VSS

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ 3 um2 each for about 3 mV offset sigma
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ 3 um2 each for about 3 mV offset sigma

* tail
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.4u ng=8 $ sinks the full load current with the low level at 0.35 V

* symmetric loads
XM4 OUTN OUTN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ diode half, sized for 0.47 ns of line at ss minimum delay
XM5 OUTN VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ equal to the diode half for a symmetric load
XM6 OUTP OUTP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ diode half, sized for 0.47 ns of line at ss minimum delay
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ equal to the diode half for a symmetric load
.ends delay_cell
