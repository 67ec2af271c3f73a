OTA open-loop gain at one end of the swing from two operating points 1 mV apart in OUT, DC servo on INN
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* the servo moves INN by fractions of a microvolt, so the tolerances are far below the defaults
.param supply = {vdd}
.options reltol=1e-6 vntol=1e-12 abstol=1e-16

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
vmid mid 0 {point}
vcm cm 0 {supply / 2}

xdut vdd 0 cm inn out ibias 0 0 0 0 ota
cload out 0 10p
einn inn cm out mid 10

.control
set num_threads=1
set numdgt=12

* OUT held at the end and 1 mV above it; the input difference that the servo needs gives the gain
op
let first = v(inn) - v(cm)
let out_first = v(out)
set first = "$&first"
set out_first = "$&out_first"
alter vmid dc = {point_up}
op
let gain_db = 20 * log10(abs((v(out) - $out_first) / (v(inn) - v(cm) - $first)))
print gain_db
.endc

.end
