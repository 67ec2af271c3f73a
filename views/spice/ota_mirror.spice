* ota_mirror (mirror: sg13_hv_nmos of 24 x 9.505 um by 4 um; cascodes: sg13_hv_nmos of 6 x 7.55 um by 1 um; R2: 3 rppd units of 1 x 8.89 um in series)
* written by spar build from the typed description; dummies are shorted devices on the rail
.subckt ota_mirror NG NM OUT VSS
XM10 C1 NM VSS VSS sg13_hv_nmos w=228.12u l=4u ng=24
XM11 C2 NM VSS VSS sg13_hv_nmos w=228.12u l=4u ng=24
XM8 NM NG C1 VSS sg13_hv_nmos w=45.3u l=1u ng=6
XM9 OUT NG C2 VSS sg13_hv_nmos w=45.3u l=1u ng=6
XDL1 VSS VSS VSS VSS sg13_hv_nmos w=9.505u l=4u ng=1
XDR1 VSS VSS VSS VSS sg13_hv_nmos w=9.505u l=4u ng=1
XD2U1 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U2 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U3 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U4 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U5 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U6 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U7 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U8 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U9 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U10 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U11 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U12 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U13 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U14 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U15 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U16 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U17 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U18 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U19 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U20 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U21 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U22 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U23 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XD2U24 VSS VSS VSS VSS sg13_hv_nmos w=7.55u l=1u ng=1
XR2_1 NG R2_1 VSS rppd w=1u l=8.89u
XR2_2 R2_1 R2_2 VSS rppd w=1u l=8.89u
XR2_3 R2_2 NM VSS rppd w=1u l=8.89u
XR2_DL1 VSS VSS VSS rppd w=1u l=8.89u
XR2_DR1 VSS VSS VSS rppd w=1u l=8.89u
.ends
