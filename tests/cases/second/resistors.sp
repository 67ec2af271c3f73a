R1 and R2 of the drawn cells at tt, from the current through their ends at 0.1 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota_bias.spice
.include views/spice/ota_mirror.spice

* ota_bias PB1 PB2 VDD VSS, with VDD at 0 so that the PMOS stay off
vr1 pb1 0 dc 0.1
xbias pb1 0 0 0 ota_bias

* ota_mirror NG NM OUT VSS, with the mirror gate at 0 so that the NMOS stay off
vr2 ng 0 dc 0.1
xmirror ng 0 0 0 ota_mirror

.control
set num_threads=1
op
let r1_ohm = 0.1 / (-i(vr1))
let r2_ohm = 0.1 / (-i(vr2))
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"
.endc
.end
