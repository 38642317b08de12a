noise at the shaper output referred to the input in electrons
.param vdd=1.8 vddd=1.8 cdet=80f ileak=1n qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.csparam charge={qin} arrival={tq} leakage={ileak}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
vvth vth 0 dc {vth} ac 1
xp vdd 0 ens vth hit pixel

.control
set num_threads=1

* gain per electron from a 1 fC pulse
tran 0.2n 2.5u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
meas tran top_at max_at v(xp.xch.shp) from=1u to=2.5u
let volts_per_electron = (top - base) * 1.602177e-19 / charge
let peaking = top_at - arrival
set volts_per_electron = $&volts_per_electron
set peaking = $&peaking
set leakage = $&leakage

* output noise with and without the leakage's shot noise
noise v(xp.xch.shp) vvth dec 20 1k 10g
setplot noise2
set total = $&onoise_total
alter @r.xp.xdet.rshot[resistance] = 1e30
noise v(xp.xch.shp) vvth dec 20 1k 10g
setplot noise4
set dark = $&onoise_total

* 2qI through an ideal CR-RC of the same peaking time, for comparison
let enc_e = $total / $volts_per_electron
let enc_dark_e = $dark / $volts_per_electron
let enc_shot_e = sqrt(abs($total ^ 2 - $dark ^ 2)) / $volts_per_electron
let enc_shot_crrc_e = sqrt(exp(2) / 8 * 2 * 1.602177e-19 * $leakage * $peaking) / 1.602177e-19
let gain_mv_fc = $volts_per_electron / 1.602177e-19 * 1e-15 * 1e3
echo "enc_e = $&enc_e"
echo "enc_dark_e = $&enc_dark_e"
echo "enc_shot_e = $&enc_shot_e"
echo "enc_shot_crrc_e = $&enc_shot_crrc_e"
echo "gain_mv_fc = $&gain_mv_fc"
.endc
.end
