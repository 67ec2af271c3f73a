OTA follower at VDD/2 with a 10 mV step on VDD, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* the output moves by nanovolts, so the tolerances are far below the defaults
.param supply = {vdd}
.options reltol=1e-6 vntol=1e-12 abstol=1e-16

vsup vdd 0 pwl(0 {supply} 5u {supply} 6u {supply + 0.01})
ibias vdd ibias dc 10u
vinp inp 0 {supply / 2}

xdut vdd 0 inp out out ibias 0 0 0 0 ota
cload out 0 10p

.control
set num_threads=1
set numdgt=12
tran 0.1u 50u

* first point against the last, read from the vectors because meas keeps six digits
let last = length(time) - 1
let step_v = v(vdd)[last] - v(vdd)[0]
let shift_nv = (v(out)[last] - v(out)[0]) * 1e9
let psrr_pos_db = 20 * log10(step_v / abs(shift_nv * 1e-9))
print step_v shift_nv psrr_pos_db
.endc

.end
