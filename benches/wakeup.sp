wake-up from sleep until a 1 fC pulse fires the comparator at the 0.5 fC level
.param vdd=1.8 vddd=1.8 cdet=80f ileak=0 qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6 awake=1 enable_at=0.5u
.csparam charge={qin} enable_at={enable_at}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 pwl(0 {awake * vddd} {enable_at} {awake * vddd} {enable_at + 5n} {vddd})
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
save v(xp.xch.shp) v(hit)
set charge = $&charge
set enable_at = $&enable_at

* threshold at 0.5 fC from the awake gain
tran 0.2n 2.5u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
let threshold = base + 0.5e-15 / $charge * (top - base)
set threshold = $&threshold
destroy all

* baseline settling after the enable edge, no charge
alterparam awake = 0
alterparam tq = 1
reset
tran 1n 8u
meas tran final avg v(xp.xch.shp) from=7.5u to=8u
let outside = abs(v(xp.xch.shp) - final) gt 3m
let settled = vecmax(outside * time)
if settled lt $enable_at
  let settled = $enable_at
end
set settled = $&settled
destroy all

* charge sent once the baseline has settled
alterparam tq = $settled
alterparam vth = $threshold
reset
let stop = $settled + 2e-6
tran 1n $&stop
meas tran early_hit max v(hit) from=0 to=$settled
meas tran fired when v(hit)=0.9 rise=1 td=$settled
let wake_us = (fired - $enable_at) * 1e6
let baseline_us = ($settled - $enable_at) * 1e6
let spurious_hit = early_hit gt 0.9
echo "wake_us = $&wake_us"
echo "baseline_us = $&baseline_us"
echo "spurious_hit = $&spurious_hit"
.endc
.end
