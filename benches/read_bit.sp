Fuse bit: power-up from 0 V, a read of each stated state compared after READ falls and CLK pulses again, a CLK train with READ low after each read, and READ rising while CLK is high
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param r_fuse_intact=200 r_fuse_blown=5000
.include views/spice/fuse_bit.spice

* supply from 0 V to {vdd} over 10 us, READ and CLK low
vsup vdd 0 pwl(0 0 10u {vdd})
* the read sources' reference, 10 uA drawn from IBIAS at full supply and scaled with it, as a
* mirror in the bank would be, so that IBIAS never falls below VSS during the ramp
bibias ibias 0 i = 10u * v(vdd) / {vdd}
* the fuse element, blown until 32 us and intact after
bfuse f 0 i = v(f) / (time < 32u ? r_fuse_blown : r_fuse_intact)
* reads at 14 us and 33 us: READ up, CLK up 2 us later, READ down, CLK pulsed once more; before the
* second read CLK rises at 32.5 us and READ rises at 33 us while CLK is high, which must fire nothing
vread read 0 pwl(0 0 14u 0 14.1u {vdd} 17.5u {vdd} 17.6u 0 33u 0 33.1u {vdd} 36.5u {vdd} 36.6u 0)
vclk clk 0 pwl(0 0
+ 16u 0 16.01u {vdd} 17u {vdd} 17.01u 0  19u 0 19.01u {vdd} 20u {vdd} 20.01u 0
+ 22u 0 22.01u {vdd} 23u {vdd} 23.01u 0  24u 0 24.01u {vdd} 25u {vdd} 25.01u 0
+ 26u 0 26.01u {vdd} 27u {vdd} 27.01u 0  28u 0 28.01u {vdd} 29u {vdd} 29.01u 0
+ 32.5u 0 32.51u {vdd} 34.5u {vdd} 34.51u 0
+ 35u 0 35.01u {vdd} 36u {vdd} 36.01u 0  38u 0 38.01u {vdd} 39u {vdd} 39.01u 0
+ 41u 0 41.01u {vdd} 42u {vdd} 42.01u 0  43u 0 43.01u {vdd} 44u {vdd} 44.01u 0
+ 45u 0 45.01u {vdd} 46u {vdd} 46.01u 0  47u 0 47.01u {vdd} 48u {vdd} 48.01u 0)

xdut vdd 0 ibias f read clk q fuse_bit

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 50u 0 5n
* Q after the ramp, after each read and its CLK pulse with READ low, after each train, and after
* READ rose while CLK was high, still as the blown read left it
meas tran q_ramp find v(q) at=13u
meas tran q_blown find v(q) at=21u
meas tran q_blown_held find v(q) at=30u
meas tran q_edge find v(q) at=34.9u
meas tran q_intact find v(q) at=40u
meas tran q_intact_held find v(q) at=49.9u
* the inputs at the decision: ENB, the gated clock, falls through 90 % of the supply
let dv = v(f) - v(xdut.ref)
meas tran t_blown when v(xdut.enb) = {0.9 * vdd} fall = 1 from = 15u
meas tran t_intact when v(xdut.enb) = {0.9 * vdd} fall = 1 from = 34u
meas tran dv_blown find dv at = t_blown
meas tran dv_intact find dv at = t_intact
let high = 0.9 * v(vdd)[length(v(vdd)) - 1]
let low = 0.1 * v(vdd)[length(v(vdd)) - 1]
let powerup_ok = 0
if q_ramp < low
  let powerup_ok = 1
end
let blown_ok = 0
if q_blown > high
  let blown_ok = 1
end
let intact_ok = 0
if q_intact < low
  let intact_ok = 1
end
let edge_ok = 0
if q_edge > high
  let edge_ok = 1
end
let held_ok = 0
if q_blown_held > high
  let held_ok = held_ok + 1
end
if q_intact_held < low
  let held_ok = held_ok + 1
end
* the smaller of the two differences, each in the sense that its state needs
let margin_mv = 1000 * dv_blown
if -dv_intact < dv_blown
  let margin_mv = -1000 * dv_intact
end
echo "powerup_ok = $&powerup_ok"
echo "blown_ok = $&blown_ok"
echo "intact_ok = $&intact_ok"
echo "edge_ok = $&edge_ok"
echo "held_ok = $&held_ok"
echo "margin_mv = $&margin_mv"
.endc
.end
