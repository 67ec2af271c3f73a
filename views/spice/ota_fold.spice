* ota_fold (fold sources: sg13_hv_pmos of 64 x 9.62 um by 2 um; fold cascodes: sg13_hv_pmos of 18 x 9.07 um by 1 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_fold G GC D4 D5 D6 D7 VDD
XM4 D4 G VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XM5 D5 G VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XM6 D6 GC D4 VDD sg13_hv_pmos w=163.26u l=1u ng=18
XM7 D7 GC D5 VDD sg13_hv_pmos w=163.26u l=1u ng=18
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=9.62u l=2u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=9.62u l=2u ng=1
XD2L1 VDD VDD VDD VDD sg13_hv_pmos w=9.07u l=1u ng=1
XD2R1 VDD VDD VDD VDD sg13_hv_pmos w=9.07u l=1u ng=1
.ends
