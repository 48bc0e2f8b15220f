.subckt output_driver A Y VDD VSS

* trim counterpart at code 32
xtrim A TRIMMED VDD VSS VSS VSS VSS VSS VDD VSS replica_trim $ same delay as the replica trim at mid code

* buffer into the pad load
XM1 DRIVE TRIMMED VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5 $ fanout about 2.5 from the trim output
XM2 DRIVE TRIMMED VDD VDD sg13_lv_pmos w=9u l=0.13u ng=5 $ 1.8 ratio for equal edges
XM3 Y DRIVE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16 $ fanout about 7 into 300 fF plus the sampler
XM4 Y DRIVE VDD VDD sg13_lv_pmos w=24u l=0.13u ng=16 $ 1.5 ratio, offsets the slower trim fall edge
.ends output_driver
