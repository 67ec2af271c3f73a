Fuse bit timing on the extracted netlist: F settling within 1% after READ rises, and the comparator's decision after ENB falls, for a blown fuse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.temp 27
.include fuse_bit.spice

vsup vdd 0 {vdd}
bibias ibias 0 i = 10u * v(vdd) / {vdd}
rfuse f 0 5000
vread read 0 pwl(0 0 1u 0 1.01u {vdd})
vclk clk 0 pwl(0 0 3u 0 3.01u {vdd})

xdut vdd 0 ibias f read clk q fuse_bit

.options method=gear reltol=1e-4
.control
set num_threads=1
* up to CLK: F settling
tran 0.1n 2.95u 0 0.5n
meas tran f_final find v(f) at=2.9u
meas tran t_read when v(read) = {vdd / 2} rise = 1
* F overshoots as SF discharges into it, so it has settled once it last crosses either edge of a 1% band
let upper = 1.01 * f_final
let lower = 0.99 * f_final
meas tran t_upper when v(f) = $&upper cross = last
meas tran t_lower when v(f) = $&lower cross = last
let settle_ns = (t_lower - t_read) * 1e9
if t_upper > t_lower
  let settle_ns = (t_upper - t_read) * 1e9
end
echo "f_final = $&f_final"
echo "settle_ns = $&settle_ns"
* through CLK: the decision
tran 0.1n 3.5u 0 0.5n
meas tran t_enb when v(xdut.enb) = {0.9 * vdd} fall = 1
meas tran t_decided when v(xdut.o2) = {vdd / 2} rise = 1
let decide_ns = (t_decided - t_enb) * 1e9
echo "decide_ns = $&decide_ns"
.endc
.end
