* ota_pair (input pair: sg13_hv_nmos of 12 x 6.815 um by 1 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_pair INP INN D1 D2 TAIL VSS
XM1 D1 INP TAIL VSS sg13_hv_nmos w=81.78u l=1u ng=12
XM2 D2 INN TAIL VSS sg13_hv_nmos w=81.78u l=1u ng=12
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=6.815u l=1u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=6.815u l=1u ng=1
.ends
