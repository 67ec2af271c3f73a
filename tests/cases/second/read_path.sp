fuse_read read current and reference at tt, IBIAS drawn from MPD and F held at REF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/fuse_read.spice

vsup vdd 0 dc 3.3
vread read 0 dc 3.3
ibias ibias 0 dc 10u
ef fx 0 ref 0 1
vf f fx dc 0

* fuse_read VDD VSS IBIAS READ F REF
xread vdd 0 ibias read f ref fuse_read

.control
set num_threads=1
op
let read_ua = i(vf) * 1e6
let ref_v = v(ref)
let ref_ohm = v(ref) / i(vf)
echo "read_ua = $&read_ua"
echo "ref_v = $&ref_v"
echo "ref_ohm = $&ref_ohm"
.endc
.end
