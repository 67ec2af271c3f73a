OTA slew rate, unity-gain follower, 1.2 V to 2.2 V step into 10 pF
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

* 20 % and 80 % of the 1 V step
meas tran rise_20 when v(out) = 1.4 rise = 1
meas tran rise_80 when v(out) = 2.0 rise = 1
meas tran fall_80 when v(out) = 2.0 fall = 1
meas tran fall_20 when v(out) = 1.4 fall = 1
let sr_rise = 0.6 / (rise_80 - rise_20) / 1e6
let sr_fall = 0.6 / (fall_20 - fall_80) / 1e6
echo "sr_vus = $&sr_rise"
echo "sr_vus = $&sr_fall"
.endc

.end
