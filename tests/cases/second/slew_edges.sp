OTA slope of each edge at its midpoint, unity-gain follower, 1.2 V to 2.2 V step into 10 pF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
vinp inp 0 pulse(1.2 2.2 0.5u 2n 2n 3u 7u)

xdut vdd 0 inp out out ibias 0 0 0 0 ota
cload out 0 10p

.control
set num_threads=1
tran 0.5n 6.5u 0 0.5n

* signed slope where each edge crosses 1.7 V
let slope = deriv(v(out))
meas tran slope_rise find slope when v(out)=1.7 rise=1
meas tran slope_fall find slope when v(out)=1.7 fall=1
let rise_vus = slope_rise / 1e6
let fall_vus = slope_fall / 1e6
echo "rise_vus = $&rise_vus"
echo "fall_vus = $&fall_vus"
.endc

.end
