ota_tail current ratios at tt, IBIAS into MB1 and the drains of M3 and MB2 held at its gate
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota_tail.spice

vsup vdd 0 dc 3.3
ibias vdd ibias dc 10u
et tx 0 ibias 0 1
vt tx t dc 0
ep px 0 ibias 0 1
vp px pb2 dc 0

* ota_tail IBIAS T PB2 VSS
xtail ibias t pb2 0 ota_tail

.control
set num_threads=1
op
let ibias_ua = 10
let i3_ua = i(vt) * 1e6
let isink_ua = i(vp) * 1e6
let vgs_v = v(ibias)
echo "i3_ua = $&i3_ua"
echo "isink_ua = $&isink_ua"
echo "vgs_v = $&vgs_v"
.endc
.end
