OTA common-mode rejection from two operating points 20 mV apart in common mode, DC servo on INN
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* the servo moves INN by fractions of a microvolt, so the tolerances are far below the defaults
.param supply = {vdd}
.options reltol=1e-6 vntol=1e-12 abstol=1e-16

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
vmid mid 0 {supply / 2}
vcm cm 0 {supply / 2 - 0.01}

xdut vdd 0 cm inn out ibias 0 0 0 0 ota
cload out 0 10p
einn inn cm out mid 10

.control
set num_threads=1
set numdgt=12
op
let below = v(inn) - v(cm)
set below = "$&below"
let up = v(cm) + 0.02
set up = "$&up"
alter vcm dc = $up
op
let above = v(inn) - v(cm)
let slope = (above - $below) / 0.02
let cmrr_db = -20 * log10(abs(slope))
print slope cmrr_db
.endc

.end
