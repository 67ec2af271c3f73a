OTA tail current for the slew estimate, follower at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
vinp inp mid dc 0

xdut vdd 0 inp out out ibias 0 0 0 0 ota
cload out 0 10p

.control
set num_threads=1
op
let i3 = @n.xdut.xm3.nsg13_hv_nmos[ids]
let i3_ua = i3 * 1e6
echo "i3_ua = $&i3_ua"
.endc

.end
