OTA offset at trim codes 0 and 1, with the LSB's sink current and M1's gm at code 1
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5

* split servo about mid, as in the offset bench
eservo diff 0 mid out 100
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5

* code 0, then code 1 from TRIM0 alone
vtrim0 trim0 0 dc 0
xdut vdd 0 inp inn out ibias trim0 0 0 0 ota

.control
set num_threads=1
op
let vos0_mv = (v(inp) - v(inn)) * 1e3
echo "vos0_mv = $&vos0_mv"
let supply = v(vdd)
set supply = "$&supply"

alter vtrim0 dc = $supply
op
let vos1_mv = (v(inp) - v(inn)) * 1e3
let mt0_ua = @n.xdut.xmt0.nsg13_hv_nmos[ids] * 1e6
let m1_gm_us = @n.xdut.xm1.nsg13_hv_nmos[gm] * 1e6
let trim0_v = v(trim0)
echo "vos1_mv = $&vos1_mv"
echo "mt0_ua = $&mt0_ua"
echo "m1_gm_us = $&m1_gm_us"
echo "trim0_v = $&trim0_v"
.endc

.end
