supply current of the channel with enable low
.param cdet=80f ileak=0 qin=0 tq=1 code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 0
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
save i(vdd) v(hit)
tran 1n 3u
meas tran supply avg i(vdd) from=2u to=3u
meas tran hit_level max v(hit) from=2u to=3u
let current_na = -supply * 1e9
echo "current_na = $&current_na"
echo "hit_level_v = $&hit_level"
.endc
.end
