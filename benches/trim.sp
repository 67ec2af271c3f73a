OTA input offset at each of the 16 trim codes, DC servo to an output at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5

* split servo about mid, as in the offset bench
eservo diff 0 mid out 100
einp inp mid diff 0 0.5
einn inn mid diff 0 -0.5

* trim code, TRIM3 the direction; each bit is set to 0 or VDD by alter
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0

xdut vdd 0 inp inn out ibias trim0 trim1 trim2 trim3 ota

.control
set num_threads=1

* code 0; spar trim reads the 16 lines and gives the figures
op
let vos = (v(inp) - v(inn)) * 1e3
echo "trim code 0: vos $&vos mV"
let supply = v(vdd)
set supply = "$&supply"
destroy all

set code = 1
repeat 15
  let rest = $code
  let level0 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level1 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level2 = (rest - 2 * floor(rest / 2)) * $supply
  let level3 = floor(rest / 2) * $supply
  set level0 = "$&level0"
  set level1 = "$&level1"
  set level2 = "$&level2"
  set level3 = "$&level3"
  alter vtrim0 dc = $level0
  alter vtrim1 dc = $level1
  alter vtrim2 dc = $level2
  alter vtrim3 dc = $level3
  op
  let vos = (v(inp) - v(inn)) * 1e3
  echo "trim code $code: vos $&vos mV"
  let next = $code + 1
  set code = "$&next"
  destroy all
end
.endc

.end
