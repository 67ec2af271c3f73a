OTA supply branches summed against the VDD source, follower at VDD/2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5
vinp inp mid dc 0

xdut vdd 0 inp out out ibias 0 0 0 0 ota
cload out 0 10p

.control
set num_threads=1
op

* devices with their sources on VDD
let i4 = @n.xdut.xm4.nsg13_hv_pmos[ids]
let i5 = @n.xdut.xm5.nsg13_hv_pmos[ids]
let i12 = @n.xdut.xm12.nsg13_hv_pmos[ids]
let i14 = @n.xdut.xm14.nsg13_hv_pmos[ids]
let ib = @ibias[current]
let i4_ua = i4 * 1e6
let i5_ua = i5 * 1e6
let i12_ua = i12 * 1e6
let i14_ua = i14 * 1e6
let ibias_ua = ib * 1e6
let branch_sum_ua = i4_ua + i5_ua + i12_ua + i14_ua + ibias_ua
echo "i4_ua = $&i4_ua"
echo "i5_ua = $&i5_ua"
echo "i12_ua = $&i12_ua"
echo "i14_ua = $&i14_ua"
echo "ibias_ua = $&ibias_ua"
echo "branch_sum_ua = $&branch_sum_ua"
.endc

.end
