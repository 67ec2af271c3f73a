* fuse_bank (four fuse_bit instances and the bias mirror MBD:MB0:MB1:MB2:MB3 = 2:2:2:2:2 units of sg13_hv_nmos of 1 x 5 um by 4 um)
* written by spar build from the typed description; dummies are shorted devices on the rail
* fuse_bit (one bit of the trim-fuse read path, drawn from fuse_read and fuse_comparator)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt fuse_bit VDD VSS IBIAS F READ CLK Q
XMPD IBIAS IBIAS VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XMPF SF IBIAS VDD VDD sg13_hv_pmos w=50u l=2u ng=10
XMPR SR IBIAS VDD VDD sg13_hv_pmos w=50u l=2u ng=10
XMSF SF READ F VSS sg13_hv_nmos w=10u l=0.5u ng=2
XMSR SR READ REF VSS sg13_hv_nmos w=10u l=0.5u ng=2
XRREF_1 REF RREF_1 VSS rppd w=2u l=4.76u
XRREF_2 RREF_1 RREF_2 VSS rppd w=2u l=4.76u
XRREF_3 RREF_2 RREF_3 VSS rppd w=2u l=4.76u
XRREF_4 RREF_3 VSS VSS rppd w=2u l=4.76u
XREAD_DL1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XREAD_DR1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XREAD_D2L1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XREAD_D2R1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XREAD_RREF_DL1 VSS VSS VSS rppd w=2u l=4.76u
XREAD_RREF_DR1 VSS VSS VSS rppd w=2u l=4.76u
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
XCOMPARATOR_DL1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XCOMPARATOR_DR1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=1u ng=1
.ends
.subckt fuse_bank VDD VSS IBIAS F0 F1 F2 F3 READ CLK Q0 Q1 Q2 Q3
XMBD IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XMB0 PG0 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XMB1 PG1 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XMB2 PG2 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XMB3 PG3 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XBIAS_DL1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XBIAS_DR1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
X0 VDD VSS PG0 F0 READ CLK Q0 fuse_bit
X1 VDD VSS PG1 F1 READ CLK Q1 fuse_bit
X2 VDD VSS PG2 F2 READ CLK Q2 fuse_bit
X3 VDD VSS PG3 F3 READ CLK Q3 fuse_bit
.ends
