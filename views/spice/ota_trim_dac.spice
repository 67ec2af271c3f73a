* ota_trim_dac (sinks MTR:MT0:MT1:MT2 = 2:1:2:4 units of sg13_hv_nmos of 1 x 4 um by 2 um; switches sg13_hv_nmos of 2 x 2 um by 0.5 um; sign pair sg13_hv_nmos of 4 x 2.5 um by 0.5 um; feed MTF:MTL = 2:1 units of sg13_hv_pmos of 1 x 3.94 um by 2 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_trim_dac VDD VSS PB1 F1 F2 TRIM0 TRIM1 TRIM2 TRIM3
XMTR TREF TREF VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMT0 TD0 TREF VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMT1 TD1 TREF VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMT2 TD2 TREF VSS VSS sg13_hv_nmos w=16u l=2u ng=4
XST0 TD0 TRIM0 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XST1 TD1 TRIM1 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XST2 TD2 TRIM2 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XMTI TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
XSTP F1 TRIM3 TN VSS sg13_hv_nmos w=10u l=0.5u ng=4
XSTN F2 TRIM3B TN VSS sg13_hv_nmos w=10u l=0.5u ng=4
XMTF TREF PB1 VDD VDD sg13_hv_pmos w=7.88u l=2u ng=2
XMTL TRIM3B PB1 VDD VDD sg13_hv_pmos w=3.94u l=2u ng=1
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XD2L1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1
XD2R1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1
XD3L1 VDD VDD VDD VDD sg13_hv_pmos w=3.94u l=2u ng=1
XD3R1 VDD VDD VDD VDD sg13_hv_pmos w=3.94u l=2u ng=1
.ends
