* ota_pair (input pair: sg13_hv_nmos of 8 x 10 um by 1 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_pair INP INN D1 D2 TAIL VSS
XM1 D1 INP TAIL VSS sg13_hv_nmos w=80u l=1u ng=8
XM2 D2 INN TAIL VSS sg13_hv_nmos w=80u l=1u ng=8
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
.ends
