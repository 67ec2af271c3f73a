* ota_tail (MB1:M3:MB2 = 4:40:5 units of sg13_hv_nmos of 1 x 5.37 um by 2 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_tail IBIAS T PB2 VSS
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=21.48u l=2u ng=4
XM3 T IBIAS VSS VSS sg13_hv_nmos w=214.8u l=2u ng=40
XMB2 PB2 IBIAS VSS VSS sg13_hv_nmos w=26.85u l=2u ng=5
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=5.37u l=2u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=5.37u l=2u ng=1
.ends
