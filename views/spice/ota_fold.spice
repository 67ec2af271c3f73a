* ota_fold (fold sources: sg13_hv_pmos of 64 x 9.62 um by 2 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_fold G D4 D5 VDD
XM4 D4 G VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XM5 D5 G VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=9.62u l=2u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=9.62u l=2u ng=1
.ends
