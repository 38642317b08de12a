pulse shape after the peak, undershoot below the baseline and overshoot after the return
.param cdet=80f ileak=0 qin=1f tq=0.5u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
save v(xp.xch.shp) v(xp.xch.xcore.pre)

* a slow lobe after the peak can last microseconds, so the run
* goes 5.5 us past the charge with a coarse step after the peak
tran 1n 6u 0 10n

meas tran base find v(xp.xch.shp) at=0.49u
meas tran top max v(xp.xch.shp) from=0.5u to=1u
meas tran top_at max_at v(xp.xch.shp) from=0.5u to=1u
let peak = top - base
set base = $&base
set top_at = $&top_at

* first return to the baseline after the peak
let back = -1
meas tran back when v(xp.xch.shp)=$base fall=1 td=$top_at
if back lt 0
  echo "shp never returns to its baseline"
  quit 1
end
set back = $&back

meas tran low min v(xp.xch.shp) from=$back to=6u
meas tran high max v(xp.xch.shp) from=$back to=6u
let undershoot_pct = (base - low) / peak * 100
let rise = high - base
let rise = rise * (rise gt 0)
let overshoot_pct = rise / peak * 100
let return_us = back * 1e6 - 0.5
let peak_mv = peak * 1000

* preamplifier output back past its own baseline, after its lowest point
let pre_points = 0
let pre_points = length(v(xp.xch.xcore.pre))
if pre_points eq 0
  echo "no vector for the preamplifier output"
  quit 1
end
meas tran pre_base find v(xp.xch.xcore.pre) at=0.49u
meas tran pre_low min v(xp.xch.xcore.pre) from=0.5u to=1u
meas tran pre_low_at min_at v(xp.xch.xcore.pre) from=0.5u to=1u
let pre_step = pre_base - pre_low
if pre_step le 0
  echo "pre does not step down after the charge"
  quit 1
end
let past = vecmax((v(xp.xch.xcore.pre) - pre_base) * (time gt pre_low_at))
let pre_return_pct = past * (past gt 0) / pre_step * 100
echo "peak_mv = $&peak_mv"
echo "return_us = $&return_us"
echo "undershoot_pct = $&undershoot_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "pre_return_pct = $&pre_return_pct"
.endc
.end
