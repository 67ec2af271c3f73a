* ota (folded-cascode OTA, schematic)
* written by spar build from sizing::folded_cascode and views/kprime.toml
* I3 100.00 uA, I4 = I5 125.00 uA, I6 = I7 75.00 uA, I12 12.50 uA, R1 40018 ohm, R2 7062 ohm
* trim DAC LSB 0.80 uA, TRIM[3] = 1 sinks from F1
.subckt ota VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3
XM1 F1 INP T VSS sg13_hv_nmos w=81.78u l=1u ng=12
XM2 F2 INN T VSS sg13_hv_nmos w=81.78u l=1u ng=12
XM3 T IBIAS VSS VSS sg13_hv_nmos w=214.8u l=2u ng=40
XM4 F1 PB1 VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XM5 F2 PB1 VDD VDD sg13_hv_pmos w=615.68u l=2u ng=64
XM6 NG PB2 F1 VDD sg13_hv_pmos w=163.26u l=1u ng=18
XM7 OUT PB2 F2 VDD sg13_hv_pmos w=163.26u l=1u ng=18
XM8 NM NG C1 VSS sg13_hv_nmos w=45.3u l=1u ng=6
XM9 OUT NG C2 VSS sg13_hv_nmos w=45.3u l=1u ng=6
XM10 C1 NM VSS VSS sg13_hv_nmos w=228.12u l=4u ng=24
XM11 C2 NM VSS VSS sg13_hv_nmos w=228.12u l=4u ng=24
XM12 PXA PB1 VDD VDD sg13_hv_pmos w=30.8u l=2u ng=4
XM13 PB1 PB2 PXA VDD sg13_hv_pmos w=13.61u l=1u ng=2
XM14 PXB PB1 VDD VDD sg13_hv_pmos w=30.8u l=2u ng=4
XM15 PB1 PB2 PXB VDD sg13_hv_pmos w=13.61u l=1u ng=2
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=21.48u l=2u ng=4
XMB2 PB2 IBIAS VSS VSS sg13_hv_nmos w=26.85u l=2u ng=5
XR1_1 PB1 R1_1 VSS rppd w=1u l=8.89u
XR1_2 R1_1 R1_2 VSS rppd w=1u l=8.89u
XR1_3 R1_2 R1_3 VSS rppd w=1u l=8.89u
XR1_4 R1_3 R1_4 VSS rppd w=1u l=8.89u
XR1_5 R1_4 R1_5 VSS rppd w=1u l=8.89u
XR1_6 R1_5 R1_6 VSS rppd w=1u l=8.89u
XR1_7 R1_6 R1_7 VSS rppd w=1u l=8.89u
XR1_8 R1_7 R1_8 VSS rppd w=1u l=8.89u
XR1_9 R1_8 R1_9 VSS rppd w=1u l=8.89u
XR1_10 R1_9 R1_10 VSS rppd w=1u l=8.89u
XR1_11 R1_10 R1_11 VSS rppd w=1u l=8.89u
XR1_12 R1_11 R1_12 VSS rppd w=1u l=8.89u
XR1_13 R1_12 R1_13 VSS rppd w=1u l=8.89u
XR1_14 R1_13 R1_14 VSS rppd w=1u l=8.89u
XR1_15 R1_14 R1_15 VSS rppd w=1u l=8.89u
XR1_16 R1_15 R1_16 VSS rppd w=1u l=8.89u
XR1_17 R1_16 PB2 VSS rppd w=1u l=8.89u
XR2_1 NG R2_1 VSS rppd w=1u l=8.89u
XR2_2 R2_1 R2_2 VSS rppd w=1u l=8.89u
XR2_3 R2_2 NM VSS rppd w=1u l=8.89u
XMTF TREF PB1 VDD VDD sg13_hv_pmos w=7.88u l=2u ng=2
XMTL TRIM3B PB1 VDD VDD sg13_hv_pmos w=3.94u l=2u ng=1
XMTR TREF TREF VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMT0 TD0 TREF VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMT1 TD1 TREF VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XMT2 TD2 TREF VSS VSS sg13_hv_nmos w=16u l=2u ng=4
XST0 TD0 TRIM0 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XST1 TD1 TRIM1 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XST2 TD2 TRIM2 TN VSS sg13_hv_nmos w=4u l=0.5u ng=2
XSTP F1 TRIM3 TN VSS sg13_hv_nmos w=10u l=0.5u ng=4
XSTN F2 TRIM3B TN VSS sg13_hv_nmos w=10u l=0.5u ng=4
XMTI TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
.ends
