OTA quiescent supply current, follower at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
vinp inp mid dc 0

xdut vdd 0 inp out out ibias 0 0 0 0 ota

.control
set num_threads=1
op
let idd_ua = -i(vsup) * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
