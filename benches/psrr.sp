OTA supply rejection: gain from VDD and from VSS to OUT against the open-loop gain, DC servo on INN, 10 pF load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include views/spice/ota.spice

* VSS of the OTA has a source of its own, so the inputs, the servo and the load stay on the bench's ground
vsup vdd 0 {vdd} ac 0
vneg vss 0 dc 0 ac 0
ibias vdd ibias dc 10u
vmid mid 0 {vdd / 2}
vcm cm 0 {vdd / 2}
vinp inp cm dc 0 ac 0

xdut vdd vss inp inn out ibias vss vss vss vss ota
cload out 0 10p

* DC servo: INN = CM + 10 (OUT - MID) through an LC low-pass with its corner near 5 uHz,
* open from 1 Hz up; MID and CM are sources of their own, so no supply signal reaches the inputs
lservo out lp 1g
cservo lp 0 1
einn inn cm lp mid 10

.control
set num_threads=1

op
let residual_uv = (v(out) - v(mid)) * 1e6
echo "output residual $&residual_uv uV"

* differential, then VDD, then VSS, each with 1 V of AC
alter vinp acmag = 1
ac dec 20 1 10meg
alter vinp acmag = 0
alter vsup acmag = 1
ac dec 20 1 10meg
alter vsup acmag = 0
alter vneg acmag = 1
ac dec 20 1 10meg

let gain = db(ac1.v(out))
let psrr_pos = db(ac1.v(out)) - db(ac2.v(out))
let psrr_neg = db(ac1.v(out)) - db(ac3.v(out))
meas ac gain_db find gain at = 2
meas ac psrr_pos_db find psrr_pos at = 2
meas ac psrr_neg_db find psrr_neg at = 2
meas ac psrr_pos_1mhz_db find psrr_pos at = 1meg
meas ac psrr_neg_1mhz_db find psrr_neg at = 1meg
.endc

.end
