* fuse_read (sources MPD:MPF:MPR = 1:10:10 units of sg13_hv_pmos of 1 x 5 um by 2 um; select pair sg13_hv_nmos of 2 x 5 um by 0.5 um; RREF 4 rppd units of 2 x 4.76 um in series)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt fuse_read VDD VSS IBIAS READ F REF
XMPD IBIAS IBIAS VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XMPF SF IBIAS VDD VDD sg13_hv_pmos w=50u l=2u ng=10
XMPR SR IBIAS VDD VDD sg13_hv_pmos w=50u l=2u ng=10
XMSF SF READ F VSS sg13_hv_nmos w=10u l=0.5u ng=2
XMSR SR READ REF VSS sg13_hv_nmos w=10u l=0.5u ng=2
XRREF_1 REF RREF_1 VSS rppd w=2u l=4.76u
XRREF_2 RREF_1 RREF_2 VSS rppd w=2u l=4.76u
XRREF_3 RREF_2 RREF_3 VSS rppd w=2u l=4.76u
XRREF_4 RREF_3 VSS VSS rppd w=2u l=4.76u
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
XD2L1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XD2R1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
XRREF_DL1 VSS VSS VSS rppd w=2u l=4.76u
XRREF_DR1 VSS VSS VSS rppd w=2u l=4.76u
.ends
