Fuse bank driving the OTA's trim: the offset at each code read from the fuses, against an OTA whose trim is driven from sources
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param r_fuse_intact=200 r_fuse_blown=5000
.include views/spice/fuse_bank.spice
.include views/spice/ota.spice

* supply from 0 V to {vdd} over 10 us, with both references scaled with it during the ramp
vsup vdd 0 pwl(0 0 10u {vdd})
bbank vdd ibank i = 10u * v(vdd) / {vdd}
bota vdd iota i = 10u * v(vdd) / {vdd}
bref vdd iref i = 10u * v(vdd) / {vdd}
emid mid 0 vdd 0 0.5

* Codes 0, 3, 8, 11, 5 and 14 are read in windows of 12 us from 14 us. SELk is bit k of the
* window's code, and the fuse element on Fk is blown while SELk is high. The vsel and vref sources
* are typed out by benches/fuse_sources.py.
vsel0 sel0 0 pwl(0u 0 26u 0 26.001u 1 38u 1 38.001u 0 50u 0 50.001u 1 74u 1
+ 74.001u 0)
vsel1 sel1 0 pwl(0u 0 26u 0 26.001u 1 38u 1 38.001u 0 50u 0 50.001u 1 62u 1
+ 62.001u 0 74u 0 74.001u 1)
vsel2 sel2 0 pwl(0u 0 62u 0 62.001u 1)
vsel3 sel3 0 pwl(0u 0 38u 0 38.001u 1 62u 1 62.001u 0 74u 0 74.001u 1)
bf0 f0 0 i = v(f0) / (v(sel0) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf1 f1 0 i = v(f1) / (v(sel1) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf2 f2 0 i = v(f2) / (v(sel2) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf3 f3 0 i = v(f3) / (v(sel3) > 0.5 ? r_fuse_blown : r_fuse_intact)

* each read as in the read testbench: READ up at 0.2 us, CLK up at 1.2 us and down at 2.2 us, READ
* down at 2.5 us, CLK up again at 3.0 us and down at 3.5 us; the offsets are taken over the last
* 2 us of the window
vread read 0 pulse(0 {vdd} 14.2u 10n 10n 2.29u 12u 6)
vclkread clkread 0 pulse(0 {vdd} 15.2u 10n 10n 0.99u 12u 6)
vclkheld clkheld 0 pulse(0 {vdd} 17u 10n 10n 0.49u 12u 6)
bclk clk 0 v = v(clkread) + v(clkheld)

xbank vdd 0 ibank f0 f1 f2 f3 read clk q0 q1 q2 q3 fuse_bank

* the OTA trimmed by the bank, as a unity-gain follower into 10 pF at mid-supply
xdut vdd 0 mid out out iota q0 q1 q2 q3 ota
cout out 0 10p

* the same OTA with its trim from sources that step to each window's code as the bank decides
vref0 tref0 0 pwl(0u 0 27.2u 0 27.201u {vdd} 39.2u {vdd} 39.201u 0 51.2u 0 51.201u {vdd} 75.2u {vdd}
+ 75.201u 0)
vref1 tref1 0 pwl(0u 0 27.2u 0 27.201u {vdd} 39.2u {vdd} 39.201u 0 51.2u 0 51.201u {vdd} 63.2u {vdd}
+ 63.201u 0 75.2u 0 75.201u {vdd})
vref2 tref2 0 pwl(0u 0 63.2u 0 63.201u {vdd})
vref3 tref3 0 pwl(0u 0 39.2u 0 39.201u {vdd} 63.2u {vdd} 63.201u 0 75.2u 0 75.201u {vdd})
xref vdd 0 mid outref outref iref tref0 tref1 tref2 tref3 ota
cref outref 0 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 86u 0 20n

* offset of a follower: the input less the output
let bank = v(mid) - v(out)
let reference = v(mid) - v(outref)
compose codes values 0 3 8 11 5 14
let window = 0
while window lt 6
  let code = codes[window]
  let from = 14u + 12u * window + 10u
  let to = from + 2u
  meas tran vos_bank avg bank from = $&from to = $&to
  meas tran vos_reference avg reference from = $&from to = $&to
  let bank_mv = 1000 * vos_bank
  let reference_mv = 1000 * vos_reference
  echo "trimmed code $&code: bank $&bank_mv mV, reference $&reference_mv mV"
  let window = window + 1
end
.endc
.end
