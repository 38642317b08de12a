noise at the shaper output referred to the input in electrons, from the woken state
.param cdet=80f ileak=1n qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.param awake=1 enable_at=0.5u pin_ohms=1e15
.csparam charge={qin} arrival={tq} leakage={ileak} enable_at={enable_at}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/held.spice

vdd vdd 0 {vdd}
ven ens 0 pwl(0 {awake * vddd} {enable_at} {awake * vddd} {enable_at + 5n} {vddd})
vvth vth 0 dc {vth} ac 1
xp vdd 0 ens vth hit pixel

* held gates pinned for the noise analysis
* .noise finds its own operating point, where each held gate sits wherever its switch's
* junctions put it, so each is tied through 1 GH to the level that a wake-up leaves: a short
* at DC and open over the whole noise band; the series resistor opens the tie for the
* transients
lpin_xshp_ref xp.xch.xcore.xshp_ref pin_xshp_ref 1G
rpin_xshp_ref pin_xshp_ref src_xshp_ref {pin_ohms}
vpin_xshp_ref src_xshp_ref 0 {h_xshp_ref}
lpin_xshp_fbf xp.xch.xcore.xshp_fbf pin_xshp_fbf 1G
rpin_xshp_fbf pin_xshp_fbf src_xshp_fbf {pin_ohms}
vpin_xshp_fbf src_xshp_fbf 0 {h_xshp_fbf}
lpin_xpre_sinkgate xp.xch.xcore.xpre_sinkgate pin_xpre_sinkgate 1G
rpin_xpre_sinkgate pin_xpre_sinkgate src_xpre_sinkgate {pin_ohms}
vpin_xpre_sinkgate src_xpre_sinkgate 0 {h_xpre_sinkgate}
lpin_xpre_loadgate xp.xch.xcore.xpre_loadgate pin_xpre_loadgate 1G
rpin_xpre_loadgate pin_xpre_loadgate src_xpre_loadgate {pin_ohms}
vpin_xpre_loadgate src_xpre_loadgate 0 {h_xpre_loadgate}
lpin_xpre_repgate xp.xch.xcore.xpre_repgate pin_xpre_repgate 1G
rpin_xpre_repgate pin_xpre_repgate src_xpre_repgate {pin_ohms}
vpin_xpre_repgate src_xpre_repgate 0 {h_xpre_repgate}

.control
set num_threads=1
save v(xp.xch.shp) v(xp.xch.xcore.xshp_ref) v(xp.xch.xcore.xshp_fbf) v(xp.xch.xcore.xpre_sinkgate) v(xp.xch.xcore.xpre_loadgate) v(xp.xch.xcore.xpre_repgate)

* meant as the held gates' sleep levels; no reset follows the alterparam, so this op is the
* awake one (signoff/pending, awake-start)
alterparam awake = 0
op
foreach node ref fbf
  let level = v(xp.xch.xcore.xshp_$node)
  alterparam h_xshp_$node = $&level
end
foreach node sinkgate loadgate repgate
  let level = v(xp.xch.xcore.xpre_$node)
  alterparam h_xpre_$node = $&level
end
destroy all

* wake-up, no charge, and the levels it leaves
alterparam tq = 1
reset
tran 1n 8u
foreach node ref fbf
  meas tran level find v(xp.xch.xcore.xshp_$node) at=7.9u
  alterparam h_xshp_$node = $&level
end
foreach node sinkgate loadgate repgate
  meas tran level find v(xp.xch.xcore.xpre_$node) at=7.9u
  alterparam h_xpre_$node = $&level
end
destroy all

* gain per electron from a 1 fC pulse, awake from those levels
alterparam awake = 1
alterparam tq = 1u
reset
tran 0.2n 2.5u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
meas tran top_at max_at v(xp.xch.shp) from=1u to=2.5u
let volts_per_electron = (top - base) * 1.602177e-19 / charge
let peaking = top_at - arrival
set volts_per_electron = $&volts_per_electron
set peaking = $&peaking
set leakage = $&leakage
destroy all

* output noise with and without the leakage's shot noise, held gates pinned
alterparam pin_ohms = 1m
reset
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
