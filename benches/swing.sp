OTA output swing: open-loop DC gain with a DC servo holding OUT at each point from 0.2 V to VDD - 0.2 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* Newton fails from the zero start at every point and falls back on gmin stepping; source stepping
* from the start finds the same point in a third of the time
.options noopiter gminsteps=0

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
vmid mid 0 0.2
vcm cm 0 {vdd / 2}
vinp inp cm dc 0 ac 1

xdut vdd 0 inp inn out ibias 0 0 0 0 ota
cload out 0 10p

* DC servo with a gain of 10 near its target and INN held within 0.5 V of CM, so that the operating
* point still converges where OUT cannot reach MID; open from 1 Hz up as in the open-loop bench
lservo out lp 1g
cservo lp 0 1
binn inn 0 v = v(cm) + 0.5 * tanh(20 * (v(lp) - v(mid)))

.control
set num_threads=1
set numdgt=9

* points 50 mV apart from 0.2 V to VDD - 0.2 V; spar swing reads the lines and gives the ends
op
let points = floor((v(vdd) - 0.4) / 0.05 + 0.5) + 1
set points = "$&points"
echo "swing points $points"
set index = 0
repeat $points
  let target = 0.2 + 0.05 * $index
  set target = "$&target"
  alter vmid dc = $target
  op
  let held = v(out)
  set held = "$&held"
  ac lin 1 2 2
  let gain = db(v(out) / v(inp))
  echo "swing point $index: target $target V, out $held V, gain $&gain dB"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc

.end
