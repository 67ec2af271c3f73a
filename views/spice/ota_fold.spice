* ota_fold (fold sources: sg13_hv_pmos of 32 x 10 um by 2 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_fold G D4 D5 VDD
XM4 D4 G VDD VDD sg13_hv_pmos w=320u l=2u ng=32
XM5 D5 G VDD VDD sg13_hv_pmos w=320u l=2u ng=32
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=2u ng=1
.ends
