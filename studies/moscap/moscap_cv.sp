MOS gate capacitance against bias, hv NMOS and hv PMOS, W = 10 um, L = 10 um
.lib cornerMOShv.lib mos_tt

vgn gn 0 dc 0 ac 1
xn 0 gn 0 0 sg13_hv_nmos w=10u l=10u ng=1

vgp gp 0 dc 0 ac 1
vwell well 0 dc 0
xp 0 gp 0 well sg13_hv_pmos w=10u l=10u ng=1

.control
set num_threads=1
let start = -3
let stop = 3
let step = 0.25
let v = start
echo "vg_v cn_ff cp_ff"
while v le stop + 1e-9
  alter vgn dc = v
  alter vgp dc = v
  ac lin 1 1meg 1meg
  let cn = -imag(i(vgn)) / (2 * pi * 1e6) * 1e15
  let cp = -imag(i(vgp)) / (2 * pi * 1e6) * 1e15
  echo "$&v $&cn $&cp"
  destroy all
  let v = v + step
end
.endc
.end
