Fuse bank: power-up from 0 V, each of the 16 codes read and compared after READ falls and CLK pulses again, then a CLK train with READ low
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param r_fuse_intact=200 r_fuse_blown=5000
.include views/spice/fuse_bank.spice

* supply from 0 V to {vdd} over 10 us, READ and CLK low
vsup vdd 0 pwl(0 0 10u {vdd})
* the 10 uA reference into IBIAS, scaled with the supply during the ramp
bibias vdd ibias i = 10u * v(vdd) / {vdd}

* Codes are read in windows of 4 us from 14 us. Window i (0 to 15) reads the code i + 8 modulo 16,
* so that every bit is read both ways after the other state: 8, 9, ..., 15, 0, 1, ..., 7. SELk is
* bit k of the code, and the fuse element on Fk is blown while SELk is high. From 2.6 us into each
* window, after READ has fallen, until the next window, SELk is the complement of that bit, so that
* a comparator that fired on the CLK edge with READ low would load another code; after the last
* window the complement of 7 stands through the CLK train. The four vsel sources are typed out by
* benches/fuse_sources.py.
vsel0 sel0 0 pwl(0u 0 16.6u 0 16.601u 1 20.6u 1 20.601u 0 24.6u 0 24.601u 1 28.6u 1
+ 28.601u 0 32.6u 0 32.601u 1 36.6u 1 36.601u 0 40.6u 0 40.601u 1 44.6u 1
+ 44.601u 0 48.6u 0 48.601u 1 52.6u 1 52.601u 0 56.6u 0 56.601u 1 60.6u 1
+ 60.601u 0 64.6u 0 64.601u 1 68.6u 1 68.601u 0 72.6u 0 72.601u 1 76.6u 1
+ 76.601u 0)
vsel1 sel1 0 pwl(0u 0 16.6u 0 16.601u 1 18u 1 18.001u 0 20.6u 0 20.601u 1 24.6u 1
+ 24.601u 0 26u 0 26.001u 1 28.6u 1 28.601u 0 32.6u 0 32.601u 1 34u 1
+ 34.001u 0 36.6u 0 36.601u 1 40.6u 1 40.601u 0 42u 0 42.001u 1 44.6u 1
+ 44.601u 0 48.6u 0 48.601u 1 50u 1 50.001u 0 52.6u 0 52.601u 1 56.6u 1
+ 56.601u 0 58u 0 58.001u 1 60.6u 1 60.601u 0 64.6u 0 64.601u 1 66u 1
+ 66.001u 0 68.6u 0 68.601u 1 72.6u 1 72.601u 0 74u 0 74.001u 1 76.6u 1
+ 76.601u 0)
vsel2 sel2 0 pwl(0u 0 16.6u 0 16.601u 1 18u 1 18.001u 0 20.6u 0 20.601u 1 22u 1
+ 22.001u 0 24.6u 0 24.601u 1 26u 1 26.001u 0 28.6u 0 28.601u 1 32.6u 1
+ 32.601u 0 34u 0 34.001u 1 36.6u 1 36.601u 0 38u 0 38.001u 1 40.6u 1
+ 40.601u 0 42u 0 42.001u 1 44.6u 1 44.601u 0 48.6u 0 48.601u 1 50u 1
+ 50.001u 0 52.6u 0 52.601u 1 54u 1 54.001u 0 56.6u 0 56.601u 1 58u 1
+ 58.001u 0 60.6u 0 60.601u 1 64.6u 1 64.601u 0 66u 0 66.001u 1 68.6u 1
+ 68.601u 0 70u 0 70.001u 1 72.6u 1 72.601u 0 74u 0 74.001u 1 76.6u 1
+ 76.601u 0)
vsel3 sel3 0 pwl(0u 1 16.6u 1 16.601u 0 18u 0 18.001u 1 20.6u 1 20.601u 0 22u 0
+ 22.001u 1 24.6u 1 24.601u 0 26u 0 26.001u 1 28.6u 1 28.601u 0 30u 0
+ 30.001u 1 32.6u 1 32.601u 0 34u 0 34.001u 1 36.6u 1 36.601u 0 38u 0
+ 38.001u 1 40.6u 1 40.601u 0 42u 0 42.001u 1 44.6u 1 44.601u 0 48.6u 0
+ 48.601u 1 50u 1 50.001u 0 52.6u 0 52.601u 1 54u 1 54.001u 0 56.6u 0
+ 56.601u 1 58u 1 58.001u 0 60.6u 0 60.601u 1 62u 1 62.001u 0 64.6u 0
+ 64.601u 1 66u 1 66.001u 0 68.6u 0 68.601u 1 70u 1 70.001u 0 72.6u 0
+ 72.601u 1 74u 1 74.001u 0 76.6u 0 76.601u 1)
bf0 f0 0 i = v(f0) / (v(sel0) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf1 f1 0 i = v(f1) / (v(sel1) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf2 f2 0 i = v(f2) / (v(sel2) > 0.5 ? r_fuse_blown : r_fuse_intact)
bf3 f3 0 i = v(f3) / (v(sel3) > 0.5 ? r_fuse_blown : r_fuse_intact)

* In each window: READ up at 0.2 us, Q compared with the previous code at 1.1 us, CLK up at 1.2 us,
* Q compared with the code at 2.1 us, CLK down at 2.2 us, READ down at 2.5 us, CLK up again at
* 3.0 us and down at 3.5 us, and Q compared with the code at 3.9 us. After the last window, four
* CLK pulses with READ low from 78.5 us, and Q compared again at 82.6 us. Then READ edges while
* CLK is high: CLK high from 83 us to 84.5 us with READ rising at 83.5 us, which must fire nothing,
* and CLK high from 85 us to 86 us, which reads 1000, with READ falling at 85.5 us, which must
* fire nothing more.
vreadwin readwin 0 pulse(0 {vdd} 14.2u 10n 10n 2.29u 4u 16)
vreadedge readedge 0 pwl(0 0 83.5u 0 83.51u {vdd} 85.5u {vdd} 85.51u 0)
bread read 0 v = v(readwin) + v(readedge)
vclkread clkread 0 pulse(0 {vdd} 15.2u 10n 10n 0.99u 4u 16)
vclkheld clkheld 0 pulse(0 {vdd} 17u 10n 10n 0.49u 4u 16)
vtrain clktrain 0 pulse(0 {vdd} 78.5u 10n 10n 0.49u 1u 4)
vclkedge clkedge 0 pwl(0 0 83u 0 83.01u {vdd} 84.5u {vdd} 84.51u 0 85u 0 85.01u {vdd} 86u {vdd} 86.01u 0)
bclk clk 0 v = v(clkread) + v(clkheld) + v(clktrain) + v(clkedge)

xdut vdd 0 ibias f0 f1 f2 f3 read clk q0 q1 q2 q3 fuse_bank

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 87u 0 20n
let supply = v(vdd)[length(v(vdd)) - 1]
let high = 0.9 * supply
let low = 0.1 * supply
* each bit's comparator inputs, F less REF, and its gated clock ENB
let dv0 = v(f0) - v(xdut.x0.ref)
let dv1 = v(f1) - v(xdut.x1.ref)
let dv2 = v(f2) - v(xdut.x2.ref)
let dv3 = v(f3) - v(xdut.x3.ref)
let enb0 = v(xdut.x0.enb)
let enb1 = v(xdut.x1.enb)
let enb2 = v(xdut.x2.enb)
let enb3 = v(xdut.x3.enb)
* Q read as a code: a bit is 1 above 90 % of the supply and 0 below 10 %, and a level between
* counts -16, so that the code matches none
let level = (v(q0) gt high) + 2 * (v(q1) gt high) + 4 * (v(q2) gt high) + 8 * (v(q3) gt high)
let between = ((v(q0) gt low) * (v(q0) lt high)) + ((v(q1) gt low) * (v(q1) lt high)) + ((v(q2) gt low) * (v(q2) lt high)) + ((v(q3) gt low) * (v(q3) lt high))
let qcode = level - 16 * between

* Q after the ramp, before any read
meas tran powerup_code find qcode at=13u
let powerup_ok = powerup_code eq 0

let codes_ok = 0
let early_ok = 0
let loaded_ok = 0
let quiet_ok = 0
let margin_mv = 1e6
let previous = 0
let i = 0
while i lt 16
  let code = i + 8 - 16 * floor((i + 8) / 16)
  let start = 14u + 4u * i
  let before = start + 1.1u
  let first = start + 1u
  let last = start + 2.2u
  let loaded = start + 2.1u
  let quiet_from = start + 2.3u
  let quiet_to = start + 3.7u
  let compare = start + 3.9u
  * the decision: ENB of each bit falls through 90 % of the supply after the first CLK edge
  meas tran at0 when enb0 = high fall = 1 from = $&first to = $&last
  meas tran at1 when enb1 = high fall = 1 from = $&first to = $&last
  meas tran at2 when enb2 = high fall = 1 from = $&first to = $&last
  meas tran at3 when enb3 = high fall = 1 from = $&first to = $&last
  meas tran diff0 find dv0 at = $&at0
  meas tran diff1 find dv1 at = $&at1
  meas tran diff2 find dv2 at = $&at2
  meas tran diff3 find dv3 at = $&at3
  * each difference in the sense that its stated state needs: F above REF for a blown fuse
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  let m0 = 1000 * (2 * b0 - 1) * diff0
  let m1 = 1000 * (2 * b1 - 1) * diff1
  let m2 = 1000 * (2 * b2 - 1) * diff2
  let m3 = 1000 * (2 * b3 - 1) * diff3
  let worst = m0
  if m1 lt worst
    let worst = m1
  end
  if m2 lt worst
    let worst = m2
  end
  if m3 lt worst
    let worst = m3
  end
  if worst lt margin_mv
    let margin_mv = worst
  end

  * Q still at the previous code after READ rose, at the code while CLK is high, every ENB high
  * from after the first CLK pulse through READ falling and the pulse with READ low, and Q at the
  * code at the end of the window
  meas tran early_code find qcode at = $&before
  meas tran loaded_code find qcode at = $&loaded
  meas tran quiet0 min enb0 from = $&quiet_from to = $&quiet_to
  meas tran quiet1 min enb1 from = $&quiet_from to = $&quiet_to
  meas tran quiet2 min enb2 from = $&quiet_from to = $&quiet_to
  meas tran quiet3 min enb3 from = $&quiet_from to = $&quiet_to
  meas tran code_read find qcode at = $&compare
  if early_code eq previous
    let early_ok = early_ok + 1
  end
  if loaded_code eq code
    let loaded_ok = loaded_ok + 1
  end
  if (quiet0 gt high) & (quiet1 gt high) & (quiet2 gt high) & (quiet3 gt high)
    let quiet_ok = quiet_ok + 1
  end
  if code_read eq code
    let codes_ok = codes_ok + 1
  end
  echo "window $&i: code $&code read $&code_read, held $&early_code before CLK, smallest margin $&worst mV"
  let previous = code
  let i = i + 1
end

* the last code, 7, must stand after four CLK pulses with READ low and the fuses at 8
meas tran held_code find qcode at=82.6u
let held_ok = held_code eq 7
echo "after the train: read $&held_code"

* READ rising while CLK is high fires nothing, the next rising CLK reads 1000, and READ falling
* while CLK is high fires nothing more
* As CLK falls with READ high, RH takes READ while CLK is still falling, and ENB dips for a few ns
* (to 83 % of the supply at ff_cold) with the reset devices still on. A firing is therefore judged by
* the comparator's outputs, which stay at VSS unless it evaluates.
let fired0 = 0.5 * (v(xdut.x0.o1) + v(xdut.x0.o2) + abs(v(xdut.x0.o1) - v(xdut.x0.o2)))
let fired1 = 0.5 * (v(xdut.x1.o1) + v(xdut.x1.o2) + abs(v(xdut.x1.o1) - v(xdut.x1.o2)))
let fired2 = 0.5 * (v(xdut.x2.o1) + v(xdut.x2.o2) + abs(v(xdut.x2.o1) - v(xdut.x2.o2)))
let fired3 = 0.5 * (v(xdut.x3.o1) + v(xdut.x3.o2) + abs(v(xdut.x3.o1) - v(xdut.x3.o2)))
meas tran edge_quiet0 max fired0 from = 82.9u to = 84.6u
meas tran edge_quiet1 max fired1 from = 82.9u to = 84.6u
meas tran edge_quiet2 max fired2 from = 82.9u to = 84.6u
meas tran edge_quiet3 max fired3 from = 82.9u to = 84.6u
meas tran edge_dip0 min enb0 from = 82.9u to = 84.6u
meas tran edge_held find qcode at = 84.4u
meas tran edge_read find qcode at = 86.4u
* with READ held, each ENB stays low until CLK falls, though READ has fallen
meas tran edge_low0 max enb0 from = 85.1u to = 85.95u
meas tran edge_low1 max enb1 from = 85.1u to = 85.95u
meas tran edge_low2 max enb2 from = 85.1u to = 85.95u
meas tran edge_low3 max enb3 from = 85.1u to = 85.95u
let edge_ok = 0
if (edge_quiet0 lt low) & (edge_quiet1 lt low) & (edge_quiet2 lt low) & (edge_quiet3 lt low) & (edge_held eq 7) & (edge_read eq 8)
  if (edge_low0 lt low) & (edge_low1 lt low) & (edge_low2 lt low) & (edge_low3 lt low)
    let edge_ok = 1
  end
end
echo "read edges while CLK is high: held $&edge_held, then read $&edge_read"

echo "powerup_ok = $&powerup_ok"
echo "codes_ok = $&codes_ok"
echo "early_ok = $&early_ok"
echo "loaded_ok = $&loaded_ok"
echo "quiet_ok = $&quiet_ok"
echo "held_ok = $&held_ok"
echo "edge_ok = $&edge_ok"
echo "margin_mv = $&margin_mv"
.endc
.end
