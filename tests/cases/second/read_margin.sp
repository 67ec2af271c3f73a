Fuse bit: V(F) - V(REF) from the operating point with READ high and CLK low, for each stated fuse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/fuse_bit.spice

vsup vdd 0 dc {vdd}
vread read 0 dc {vdd}
vclk clk 0 dc 0
ibias ibias 0 dc 10u
rfuse f 0 200

xdut vdd 0 ibias f read clk q fuse_bit

.control
set num_threads=1
op
let intact_mv = (v(xdut.ref) - v(f)) * 1e3
echo "intact_mv = $&intact_mv"
alter rfuse 5000
op
let blown_mv = (v(f) - v(xdut.ref)) * 1e3
echo "blown_mv = $&blown_mv"
.endc
.end
