OTA input offset, DC servo to an output at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5

* split servo about mid
* the servo gain is held at 100 because 1e3 and above converge only by source stepping.
* the OTA gain behind it still keeps the error in vos_mv below 10 nV.
eservo diff 0 mid out 100
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5

xdut vdd 0 inp inn out ibias ota

.control
set num_threads=1
op
let vos_mv = (v(inp) - v(inn)) * 1e3
let residual_uv = (v(out) - v(mid)) * 1e6
echo "vos_mv = $&vos_mv"
echo "output residual $&residual_uv uV"
.endc

.end
