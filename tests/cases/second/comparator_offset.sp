Comparator threshold in 40 fixed-seed mismatch samples at tt, found by halving the input difference at one rising CLK
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.include views/spice/fuse_comparator.spice

vsup vdd 0 dc 3.3
vread read 0 dc 3.3
vref ref 0 dc 0.26
vf f ref dc 0
* one rising CLK at 20 ns from the reset state; O2 high at 55 ns is a decision that F lies above REF
vclk clk 0 pulse(0 3.3 20n 1n 1n 100n 200n)

* fuse_comparator VDD VSS F REF READ CLK Q
xdut vdd 0 f ref read clk q fuse_comparator

.options method=gear reltol=1e-4
.control
set num_threads=1
setseed 21
let offsets = vector(40)
let clamped = 0
let n = 0
while n < 40
  reset
  set low = -0.008
  set high = 0.008
  let k = 0
  while k < 8
    let middle = ($low + $high) / 2
    alter vf dc = middle
    tran 0.1n 60n
    meas tran o2_end find v(xdut.o2) at=55n
    if o2_end > 1.65
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    let k = k + 1
  end
  let offsets[n] = ($low + $high) / 2 * 1000
  * a sample that never changed its decision lies outside the search
  if abs(offsets[n]) > 7.9
    let clamped = clamped + 1
  end
  let n = n + 1
end
let mean_mv = mean(offsets)
let sigma_mv = sqrt(mean((offsets - mean_mv)^2))
echo "mean_mv = $&mean_mv"
echo "sigma_mv = $&sigma_mv"
echo "clamped = $&clamped"
.endc
.end
