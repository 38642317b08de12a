baseline over a 1 ms exposure after a wake-up from sleep, no charge
.param cdet=80f ileak=0 qin=1f tq=1 code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.8
.param enable_at=0.5u
.csparam enable_at={enable_at} exposure=1m
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/held.spice

* comparator held off, so its kickback does not move the baseline
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 {enable_at} 0 {enable_at + 5n} {vddd})
vvth vth 0 {vdd}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
save v(xp.xch.shp) v(xp.xch.xcore.xshp_ref) v(xp.xch.xcore.xshp_fbf) v(xp.xch.xcore.xpre_sinkgate) v(xp.xch.xcore.xpre_loadgate) v(xp.xch.xcore.xpre_repgate)

* held gates at their own sleep levels: en is low from time zero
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
reset

* the step is capped so each 0.5 us average holds several points
let stop = enable_at + exposure + 1u
tran 1n $&stop 0 0.2u

let early_from = enable_at + 3.5u
let early_to = enable_at + 4u
let late_from = stop - 0.5u
meas tran early avg v(xp.xch.shp) from=$&early_from to=$&early_to
meas tran late avg v(xp.xch.shp) from=$&late_from to=$&stop
let points = length(time)
let last = time[points - 1]
if last lt stop - 1n
  echo "transient ended at $&last before the end of the exposure"
else
  let baseline_early_mv = early * 1000
  let baseline_late_mv = late * 1000
  let drift_mv = abs(late - early) * 1000
  echo "baseline_early_mv = $&baseline_early_mv"
  echo "baseline_late_mv = $&baseline_late_mv"
  echo "drift_mv = $&drift_mv"
end
.endc
.end
