peak amplitude against charge, least-squares line from 0.4 to 4 fC
.param cdet=80f ileak=0 qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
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
set peaks = ( )

foreach q 0.4f 1f 1.5f 2f 3f 4f
  alterparam qin = $q
  reset
  tran 0.2n 2.5u
  meas tran base find v(xp.xch.shp) at=0.99u
  meas tran top max v(xp.xch.shp) from=1u to=2.5u
  let amplitude = top - base
  set peaks = ( $peaks $&amplitude )
  destroy all
end

compose x values 0.4 1 1.5 2 3 4
compose y values $peaks

* least-squares line and worst deviation from it
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) ^ 2)
let offset = mean(y) - slope * mean(x)
let line = offset + slope * x
let error_pct = vecmax(abs(y - line) / line) * 100
let gain_mv_fc = slope * 1000
let peak_4fc_mv = y[5] * 1000
echo "error_pct = $&error_pct"
echo "gain_mv_fc = $&gain_mv_fc"
echo "peak_4fc_mv = $&peak_4fc_mv"
.endc
.end
