pulse shape of a detector charge at the shaper output
.param cdet=80f ileak=0 qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.csparam charge={qin} arrival={tq}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
save v(xp.xch.shp)
tran 0.2n 2.5u

* settled baseline before the charge arrives
meas tran base_early find v(xp.xch.shp) at=0.6u
meas tran base find v(xp.xch.shp) at=0.99u
meas tran top max v(xp.xch.shp) from=1u to=2.5u
meas tran top_at max_at v(xp.xch.shp) from=1u to=2.5u

let baseline_mv = base * 1000
let baseline_drift_mv = abs(base - base_early) * 1000
let amplitude_mv = (top - base) * 1000
let gain_mv_fc = amplitude_mv / (charge * 1e15)
let peaking_ns = (top_at - arrival) * 1e9
echo "baseline_mv = $&baseline_mv"
echo "baseline_drift_mv = $&baseline_drift_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "peaking_ns = $&peaking_ns"
.endc
.end
