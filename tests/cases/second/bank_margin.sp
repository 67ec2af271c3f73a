Fuse bank: each bit's V(F) - V(REF) from the operating point with READ high and CLK low, at codes 0101 and 1010
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/fuse_bank.spice

vsup vdd 0 dc {vdd}
vread read 0 dc {vdd}
vclk clk 0 dc 0
ibias vdd ibias dc 10u
r0 f0 0 5000
r1 f1 0 200
r2 f2 0 5000
r3 f3 0 200

xdut vdd 0 ibias f0 f1 f2 f3 read clk q0 q1 q2 q3 fuse_bank

.control
set num_threads=1
* code 0101: bits 0 and 2 blown
op
let blown0 = (v(f0) - v(xdut.x0_ref)) * 1e3
let intact1 = (v(xdut.x1_ref) - v(f1)) * 1e3
let blown2 = (v(f2) - v(xdut.x2_ref)) * 1e3
let intact3 = (v(xdut.x3_ref) - v(f3)) * 1e3
* the values of one analysis are gone after the next, so they are carried as text
set blown0 = "$&blown0"
set intact1 = "$&intact1"
set blown2 = "$&blown2"
set intact3 = "$&intact3"
* code 1010
alter r0 200
alter r1 5000
alter r2 200
alter r3 5000
op
let intact0 = (v(xdut.x0_ref) - v(f0)) * 1e3
let blown1 = (v(f1) - v(xdut.x1_ref)) * 1e3
let intact2 = (v(xdut.x2_ref) - v(f2)) * 1e3
let blown3 = (v(f3) - v(xdut.x3_ref)) * 1e3
echo "blown0_mv = $blown0"
echo "intact1_mv = $intact1"
echo "blown2_mv = $blown2"
echo "intact3_mv = $intact3"
echo "intact0_mv = $&intact0"
echo "blown1_mv = $&blown1"
echo "intact2_mv = $&intact2"
echo "blown3_mv = $&blown3"
.endc
.end
