OTA loop gain in unity-gain feedback, Tian probe, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
vinp inp mid dc 0

xdut vdd 0 inp inn out ibias 0 0 0 0 ota
cload out 0 10p

* probe between out and inn
vprobe out inn dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 200 1 1g

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 200 1 1g

* tian formula, both runs read on the out side of the probe
let vv = ac1.v(out)
let iv = ac1.i(vprobe)
let vi = ac2.v(out)
let ii = ac2.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac gain_db find loop_db at = 2
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
