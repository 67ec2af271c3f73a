Fuse bit: Q after a supply ramp from 0 V over 1 ms and over 100 ms, READ and CLK low
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param r_fuse_intact=200 r_fuse_blown=5000 ramp=1m
.include views/spice/fuse_bit.spice

vsup vdd 0 pwl(0 0 {ramp} {vdd})
* 10 uA drawn from IBIAS at full supply, scaled with it
bibias ibias 0 i = 10u * v(vdd) / {vdd}
rfuse f 0 {r_fuse_intact}
vread read 0 0
vclk clk 0 0

xdut vdd 0 ibias f read clk q fuse_bit

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 1.1m 0 5u
meas tran q_fast find v(q) at=1.05m
let low = 0.1 * v(vdd)[length(v(vdd)) - 1]
set q_fast = "$&q_fast"
set low = "$&low"
* the slower ramp keeps this sample's mismatch
alterparam ramp=100m
reset
tran 1n 110m 0 500u
meas tran q_slow find v(q) at=105m
let powerup_ok = 0
if $q_fast < $low
  if q_slow < $low
    let powerup_ok = 1
  end
end
echo "powerup_ok = $&powerup_ok"
.endc
.end
