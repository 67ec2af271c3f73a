OTA input offset before and after trimming, DC servo to an output at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* a 1 TOhm shunt on every node lets samples that diverge from the zero start converge (two of the
* 120 on the extracted OTA with the trim DAC); it moves vos_mv by less than 0.1 uV
.options rshunt=1e12

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5

* split servo about mid
* the servo gain is held at 100 because 1e3 and above converge only by source stepping.
* the OTA gain behind it still keeps the error in vos_mv below 10 nV.
eservo diff 0 mid out 100
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5

* trim code, TRIM3 the direction; every bit is at 0 for vos_mv
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0

xdut vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 ota

.control
set num_threads=1
op
let vos_mv = (v(inp) - v(inn)) * 1e3
let residual_uv = (v(out) - v(mid)) * 1e6
echo "vos_mv = $&vos_mv"
echo "output residual $&residual_uv uV"

* one LSB towards zero, code 9 for a positive offset and code 1 for a negative one
let supply = v(vdd)
set supply = "$&supply"
set untrimmed = "$&vos_mv"
if vos_mv > 0
  set direction = 8
  set level3 = $supply
else
  set direction = 0
  set level3 = 0
end
alter vtrim0 dc = $supply
alter vtrim3 dc = $level3
op
let step = abs((v(inp) - v(inn)) * 1e3 - ($untrimmed))
set step = "$&step"

* nearest magnitude, at most 7
let magnitude = floor(abs($untrimmed) / step + 0.5)
if magnitude > 7
  let magnitude = 7
end
let code = $direction + magnitude
set code = "$&code"
let level0 = (magnitude - 2 * floor(magnitude / 2)) * $supply
let level1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * $supply
let level2 = floor(magnitude / 4) * $supply
set level0 = "$&level0"
set level1 = "$&level1"
set level2 = "$&level2"
alter vtrim0 dc = $level0
alter vtrim1 dc = $level1
alter vtrim2 dc = $level2
op
let trimmed_mv = (v(inp) - v(inn)) * 1e3
echo "trimmed_mv = $&trimmed_mv"
echo "trimmed at code $code, one LSB $step mV"
.endc

.end
