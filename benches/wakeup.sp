wake-up from sleep until a 1 fC pulse fires the comparator at the 0.5 fC level
.param cdet=80f ileak=0 qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.param awake=1 enable_at=0.5u sleep_at=1 sleep_for=2u charge_period=1
.csparam charge={qin} enable_at={enable_at} supply_volts={vddd} short_sleep_at=2.3u short_sleep_for=2u
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/held.spice

* enable
* awake=1 starts awake, from the levels that the long-sleep wake-up leaves on the held gates
* (benches/held.spice); awake=0 from the sleep operating point; a short sleep from the awake
* state drops en at sleep_at for sleep_for
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {awake * vddd} {enable_at} {awake * vddd} {enable_at + 5n} {vddd}
+ {sleep_at} {vddd} {sleep_at + 5n} 0 {sleep_at + sleep_for} 0 {sleep_at + sleep_for + 5n} {vddd})
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel charge_period={charge_period}

.control
set num_threads=1
save v(xp.xch.shp) v(hit) v(xp.xch.ready) v(xp.xch.xcore.xshp_ref) v(xp.xch.xcore.xshp_fbf) v(xp.xch.xcore.xpre_sinkgate) v(xp.xch.xcore.xpre_loadgate) v(xp.xch.xcore.xpre_repgate)
set charge = $&charge
set enable_at = $&enable_at
set failed = 0

* meant to force the held gates at their sleep levels; no reset follows the alterparam, so this
* op is the awake one and the first run starts from its levels (signoff/pending, awake-start)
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

* long sleep: baseline settling and ready after the enable edge, no charge
alterparam tq = 1
alterparam sleep_at = 1
reset
let half = supply_volts / 2
let failed = $failed
tran 1n 8u
meas tran final avg v(xp.xch.shp) from=7.5u to=8u
let outside = abs(v(xp.xch.shp) - final) gt 3m
let settled = vecmax(outside * time)
if settled lt $enable_at
  let settled = $enable_at
end
let ready_at = 0
meas tran ready_at when v(xp.xch.ready)=half rise=1 td=$enable_at
if ready_at le $enable_at
  echo "ready never rose after the enable edge"
  let failed = 1
  let ready_at = 8u
end
* the levels this wake-up leaves on the held gates start every awake run below
foreach node ref fbf
  meas tran level find v(xp.xch.xcore.xshp_$node) at=7.9u
  alterparam h_xshp_$node = $&level
end
foreach node sinkgate loadgate repgate
  meas tran level find v(xp.xch.xcore.xpre_$node) at=7.9u
  alterparam h_xpre_$node = $&level
end
let long_tq = max(settled, ready_at)
let long_delay = long_tq - $enable_at
let long_baseline_us = (settled - $enable_at) * 1e6
let long_ready_us = (ready_at - $enable_at) * 1e6
set long_tq = $&long_tq
set long_delay = $&long_delay
set final = $&final
set failed = $&failed
set long_baseline_us = $&long_baseline_us
set long_ready_us = $&long_ready_us
destroy all

* threshold at 0.5 fC from the gain of the woken channel, then a short sleep from the awake state
* with no charge
alterparam awake = 1
alterparam tq = 0.3u
alterparam sleep_at = $&short_sleep_at
alterparam sleep_for = $&short_sleep_for
reset
let half = supply_volts / 2
let failed = $failed
let short_enable = short_sleep_at + short_sleep_for
let stop = short_enable + 6u
tran 1n $&stop
meas tran base find v(xp.xch.shp) at=0.29u
meas tran top max v(xp.xch.shp) from=0.3u to=1.3u
let settled_gain = top - base
let threshold = base + 0.5e-15 / $charge * settled_gain
let from = stop - 0.5u
meas tran short_final avg v(xp.xch.shp) from=$&from to=$&stop
let outside = (abs(v(xp.xch.shp) - short_final) gt 3m) * (time gt short_enable)
let short_settled = vecmax(outside * time)
if short_settled lt short_enable
  let short_settled = short_enable
end
let ready_at = 0
meas tran ready_at when v(xp.xch.ready)=half rise=1 td=$&short_enable
if ready_at le short_enable
  echo "ready never rose after the short sleep"
  let failed = 1
  let ready_at = stop
end
let short_tq = max(short_settled, ready_at)
let short_baseline_us = (short_settled - short_enable) * 1e6
let short_ready_us = (ready_at - short_enable) * 1e6
set threshold = $&threshold
set settled_gain = $&settled_gain
set short_enable = $&short_enable
set short_tq = $&short_tq
set short_baseline_us = $&short_baseline_us
set short_ready_us = $&short_ready_us
set failed = $&failed
destroy all

alterparam awake = 0
alterparam sleep_at = 1
* long sleep: charge sent once the baseline has settled and ready is high
alterparam tq = $long_tq
alterparam vth = $threshold
reset
let stop = $long_tq + 1.5e-6
tran 1n $&stop
let half = supply_volts / 2
let failed = $failed
let fired = 0
meas tran fired when v(hit)=half rise=1 td=$long_tq
meas tran wake_base find v(xp.xch.shp) at=$long_tq
meas tran wake_top max v(xp.xch.shp) from=$long_tq to=$&stop
let in_window = (time gt $enable_at) * (time lt $long_tq)
let high = (v(hit) gt half) * in_window
let points = length(high)
let edges = (high[1,points-1] - high[0,points-2]) gt 0
let long_hits = mean(edges) * length(edges)
let long_wake_us = (fired - $enable_at) * 1e6
if fired le $long_tq
  echo "no hit after the charge of the long-sleep case"
  let failed = 1
end
let long_wake_gain = wake_top - wake_base
set long_wake_us = $&long_wake_us
set long_hits = $&long_hits
set long_wake_gain = $&long_wake_gain
set failed = $&failed
destroy all

* short sleep from the awake state: charge sent once the baseline has settled and ready is high
* the settled gain to compare against comes from an awake pulse at 0.3 us in the same run (from
* the woken levels of the held gates), with
* the comparator firing as it does after the wake-up, because its kickback moves the peak
alterparam awake = 1
alterparam sleep_at = $&short_sleep_at
alterparam sleep_for = $&short_sleep_for
alterparam tq = 0.3u
let charge_period = $short_tq - 0.3u
alterparam charge_period = $&charge_period
reset
let stop = $short_tq + 1.5e-6
tran 1n $&stop
let half = supply_volts / 2
let failed = $failed
let fired = 0
meas tran fired when v(hit)=half rise=1 td=$short_tq
meas tran wake_base find v(xp.xch.shp) at=$short_tq
meas tran wake_top max v(xp.xch.shp) from=$short_tq to=$&stop
meas tran awake_base find v(xp.xch.shp) at=0.29u
meas tran awake_top max v(xp.xch.shp) from=0.3u to=1.3u
let hit_gain = awake_top - awake_base
let in_window = (time gt $short_enable) * (time lt $short_tq)
let high = (v(hit) gt half) * in_window
let points = length(high)
let edges = (high[1,points-1] - high[0,points-2]) gt 0
let short_hits = mean(edges) * length(edges)
let short_wake_us = (fired - $short_enable) * 1e6
if fired le $short_tq
  echo "no hit after the charge of the short-sleep case"
  let failed = 1
end
let short_gain_error = 100 * ((wake_top - wake_base) / hit_gain - 1)
let long_gain_error = 100 * ($long_wake_gain / hit_gain - 1)

let long_wake_us = $long_wake_us
let long_hits = $long_hits
let long_baseline_us = $long_baseline_us
let long_ready_us = $long_ready_us
let wake_us = max(long_wake_us, short_wake_us)
let wake_hits = max(long_hits, short_hits)
let wake_gain_error_pct = max(abs(long_gain_error), abs(short_gain_error))
if failed gt 0
  let wake_us = 1000
  let wake_hits = 1000
  let wake_gain_error_pct = 1000
end
let short_baseline_us = $short_baseline_us
let short_ready_us = $short_ready_us
echo "long_baseline_us = $&long_baseline_us"
echo "long_ready_us = $&long_ready_us"
echo "long_wake_us = $&long_wake_us"
echo "long_hits = $&long_hits"
echo "long_gain_error_pct = $&long_gain_error"
echo "short_ready_us = $&short_ready_us"
echo "short_baseline_us = $&short_baseline_us"
echo "short_wake_us = $&short_wake_us"
echo "short_hits = $&short_hits"
echo "short_gain_error_pct = $&short_gain_error"
echo "wake_us = $&wake_us"
echo "wake_hits = $&wake_hits"
echo "wake_gain_error_pct = $&wake_gain_error_pct"
.endc
.end
