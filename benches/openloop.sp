OTA open-loop gain and tail headroom at both ends of the input common mode, DC servo on INN, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
emid mid 0 vdd 0 0.5

* input common mode: 1.2 V first, then VDD - 0.6 V by alter in the control block
vcm cm 0 dc 1.2
vinp inp cm dc 0 ac 1

xdut vdd 0 inp inn out ibias 0 0 0 0 ota
cload out 0 10p

* DC servo: INN = CM + 10 (OUT - MID) through an LC low-pass with its corner near 5 uHz,
* so OUT sits at VDD/2 in the op and INN is held at CM for AC from 1 Hz up.
* a gain of 10 keeps OUT within 10 uV of VDD/2; at 100 the second op at ff_cold needed source stepping
lservo out lp 1g
cservo lp 0 1
einn inn cm lp mid 10

* replica of one unit of the tail source M3 (40 units of 5.37 um / 2 um), its gate and drain
* copied from IBIAS and the tail node, for the saturation voltage: the extracted netlist
* renumbers the devices, so M3's own @ probe is not there. An inner net is xdut.t in an element
* line too; a port such as IBIAS is the top-level net it is wired to (xdut.ibias would be a new, open node)
erg rg 0 ibias 0 1
erd rd 0 xdut.t 0 1
xrep rd rg 0 0 sg13_hv_nmos w=5.37u l=2u ng=1

.control
set num_threads=1

* common mode at 1.2 V
op
let cm_high = v(vdd) - 0.6
* a shell variable outlives the op plot
set cm_high = "$&cm_high"
let vdsat_low = @n.xrep.nsg13_hv_nmos[vdss]
let tail_vdsat_cm_low_v = vdsat_low
let tail_excess_cm_low_v = v(xdut.t) - vdsat_low
let residual_low_uv = (v(out) - v(mid)) * 1e6
echo "tail_vdsat_cm_low_v = $&tail_vdsat_cm_low_v"
echo "tail_excess_cm_low_v = $&tail_excess_cm_low_v"
echo "output residual at the low common mode $&residual_low_uv uV"
ac dec 200 1 1g
let gain_low = db(v(out) / v(inp))
meas ac gain_cm_low_db find gain_low at = 2

* common mode at VDD - 0.6 V
alter vcm dc = $cm_high
op
let vdsat_high = @n.xrep.nsg13_hv_nmos[vdss]
let tail_vdsat_cm_high_v = vdsat_high
let tail_excess_cm_high_v = v(xdut.t) - vdsat_high
let residual_high_uv = (v(out) - v(mid)) * 1e6
echo "tail_vdsat_cm_high_v = $&tail_vdsat_cm_high_v"
echo "tail_excess_cm_high_v = $&tail_excess_cm_high_v"
echo "output residual at the high common mode $&residual_high_uv uV"
ac dec 200 1 1g
let gain_high = db(v(out) / v(inp))
meas ac gain_cm_high_db find gain_high at = 2
.endc

.end
