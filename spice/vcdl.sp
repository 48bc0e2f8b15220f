.subckt vcdl INP INN OUTP OUTN VBP VBN VDD VSS

* line
x1 INP INN P1 N1 VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset
x2 P1 N1 P2 N2 VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset
x3 P2 N2 P3 N3 VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset
x4 P3 N3 P4 N4 VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset
x5 P4 N4 P5 N5 VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset
x6 P5 N5 OUTP OUTN VBP VBN VDD VSS delay_cell $ one of six cells, about 66 ps each at the tt preset

* tail bias
xbias VBP VBN VDD VSS replica_bias $ one replica sets every tail
.ends vcdl
