Fuse bit: Q after a 1 ms supply ramp from 0 V with READ and CLK low
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param r_fuse_intact=200 r_fuse_blown=5000
.include views/spice/fuse_bit.spice

vsup vdd 0 pwl(0 0 1m {vdd})
ibias ibias 0 dc 10u
rfuse f 0 {r_fuse_intact}
vread read 0 0
vclk clk 0 0

xdut vdd 0 ibias f read clk q fuse_bit

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 1.1m 0 5u
meas tran q_ramp find v(q) at=1.05m
let low = 0.1 * v(vdd)[length(v(vdd)) - 1]
let powerup_ok = 0
if q_ramp < low
  let powerup_ok = 1
end
echo "powerup_ok = $&powerup_ok"
.endc
.end
