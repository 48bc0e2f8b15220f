.subckt delay_cell INP INN OUTP OUTN VBP VBN VDD VSS

* input pair
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=10u l=0.3u ng=2 $ 3 um2 each for about 3 mV offset sigma, short so the tail keeps headroom at the preset
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=10u l=0.3u ng=2 $ 3 um2 each for about 3 mV offset sigma, short so the tail keeps headroom at the preset

* tail
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.4u ng=8 $ sinks 1.1 mA with the low level at 0.38 V at ff, below the 0.55 V preset

* symmetric loads
XM4 OUTN OUTN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ diode half, sized for 0.53 ns of line at the ss preset
XM5 OUTN VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ equal to the diode half for a symmetric load
XM6 OUTP OUTP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ diode half, sized for 0.53 ns of line at the ss preset
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ equal to the diode half for a symmetric load
.ends delay_cell
