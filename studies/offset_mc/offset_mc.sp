OTA input offset over 300 mismatch samples at tt, servo to an output at VDD/2
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ota.spice
vsup vdd 0 3.3
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
eservo diff 0 mid out 100
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5
xdut vdd 0 inp inn out ibias 0 0 0 0 ota
.control
set num_threads=1
setseed 11
let n = 0
let vals = vector(300)
while n < 300
  reset
  op
  let vals[n] = (v(inp) - v(inn)) * 1e3
  let n = n + 1
end
let m = mean(vals)
let sd = sqrt(mean((vals - m)^2))
echo "vos_mean_mv = $&m"
echo "vos_sigma_mv = $&sd"
.endc
.end
