OTA common-mode rejection: common-mode gain against the open-loop gain, DC servo on INN, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
vmid mid 0 {vdd / 2}
vcm cm 0 {vdd / 2} ac 0
vinp inp cm dc 0 ac 0

xdut vdd 0 inp inn out ibias 0 0 0 0 ota
cload out 0 10p

* DC servo as in the supply bench; INN follows CM, so a common-mode signal reaches both inputs
lservo out lp 1g
cservo lp 0 1
einn inn cm lp mid 10

.control
set num_threads=1

op
let residual_uv = (v(out) - v(mid)) * 1e6
echo "output residual $&residual_uv uV"

alter vinp acmag = 1
ac dec 20 1 10meg
alter vinp acmag = 0
alter vcm acmag = 1
ac dec 20 1 10meg

let gain = db(ac1.v(out))
let cmrr = db(ac1.v(out)) - db(ac2.v(out))
meas ac gain_db find gain at = 2
meas ac cmrr_db find cmrr at = 2
meas ac cmrr_1mhz_db find cmrr at = 1meg
.endc

.end
