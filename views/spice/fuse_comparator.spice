* fuse_comparator (input pair MC1, MC2 sg13_hv_pmos of 4 x 4 um by 1 um as A B B A; tail sg13_hv_pmos of 2 x 0.3 um by 2 um; latch pull-ups sg13_hv_pmos of 1 x 1 um by 1 um on QI and sg13_hv_pmos of 1 x 4 um by 0.5 um on QB; MCAP sg13_hv_pmos of 1 x 4 um by 4 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt fuse_comparator VDD VSS F REF READ CLK Q
XMG1 ENB CLK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMG2 ENB RH VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMG3 ENB CLK NG VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMG4 NG RH VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMK1 CLKB CLK VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMK2 CLKB CLK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMT1 RH CLKB READ VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMT2 RH CLK READ VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMH1 RHB RH VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMH2 RHB RH VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMH3 NK1 RHB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMH4 RH CLKB NK1 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMH5 RH CLK NK2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMH6 NK2 RHB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMCT TS ENB VDD VDD sg13_hv_pmos w=0.6u l=2u ng=2
XMC1 X1 F TS VDD sg13_hv_pmos w=16u l=1u ng=4
XMC2 X2 REF TS VDD sg13_hv_pmos w=16u l=1u ng=4
XMC3 O1 O2 X1 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMC4 O2 O1 X2 VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN1 O1 O2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMN2 O2 O1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMR1 O1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMR2 O2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMR3 X1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMR4 X2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI1P S1B O1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N S1B O1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI2P S2B O2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2N S2B O2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMLA1 QI S2B VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMLA2 QI QB VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMLA3 QI S2B NA VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMLA4 NA QB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMLB1 QB S1B VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMLB2 QB QI VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMLB3 QB S1B NB VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMLB4 NB QI VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMCAP VDD QB VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMOP Q QB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMON Q QB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1
.ends
