.subckt output_driver A Y VDD VSS

* buffer into the pad load
XM1 DRIVE A VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5 $ fanout about 3 from the mux, and the load every replica_trim output sees
XM2 DRIVE A VDD VDD sg13_lv_pmos w=9u l=0.13u ng=5 $ 1.8 ratio for equal edges
XM3 Y DRIVE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16 $ fanout about 7 into 300 fF plus the sampler
XM4 Y DRIVE VDD VDD sg13_lv_pmos w=24u l=0.13u ng=16 $ 1.5 ratio, offsets the slower first-stage fall edge
.ends output_driver
