OTA open-loop gain with a DC-only servo on INN, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
vinp inp mid dc 0 ac 1

xdut vdd 0 inp inn out ibias 0 0 0 0 ota
cload out 0 10p

* the LC corner sits near 5 uHz, so INN is grounded for AC from 1 Hz up
lservo out inn 1g
cservo inn 0 1

.control
set num_threads=1
ac dec 200 1 1g

let gain = v(out) / v(inp)
let gain_mag_db = db(gain)
let gain_deg = 180 / pi * cph(gain)

meas ac gain_db find gain_mag_db at = 2
meas ac ugf_hz when gain_mag_db = 0 fall = 1
meas ac phase_ugf find gain_deg at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
