* ota_bias (replicas: sg13_hv_pmos of 4 x 7.7 um by 2 um; cascodes: sg13_hv_pmos of 2 x 6.805 um by 1 um; R1: 17 rppd units of 1 x 8.89 um in series)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_bias PB1 PB2 VDD VSS
XM12 PXA PB1 VDD VDD sg13_hv_pmos w=30.8u l=2u ng=4
XM14 PXB PB1 VDD VDD sg13_hv_pmos w=30.8u l=2u ng=4
XM13 PB1 PB2 PXA VDD sg13_hv_pmos w=13.61u l=1u ng=2
XM15 PB1 PB2 PXB VDD sg13_hv_pmos w=13.61u l=1u ng=2
XDL1 VDD VDD VDD VDD sg13_hv_pmos w=7.7u l=2u ng=1
XDR1 VDD VDD VDD VDD sg13_hv_pmos w=7.7u l=2u ng=1
XD2L1 VDD VDD VDD VDD sg13_hv_pmos w=6.805u l=1u ng=1
XD2R1 VDD VDD VDD VDD sg13_hv_pmos w=6.805u l=1u ng=1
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
XR1_DL1 VSS VSS VSS rppd w=1u l=8.89u
XR1_DR1 VSS VSS VSS rppd w=1u l=8.89u
.ends
