peak amplitude against charge for the datasheet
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
* charges in fC: 0.2 0.4 0.7 1 1.5 2 2.5 3 3.5 4 5 6, printed by index
set index = 0
foreach q 0.2f 0.4f 0.7f 1f 1.5f 2f 2.5f 3f 3.5f 4f 5f 6f
  alterparam qin = $q
  reset
  tran 0.2n 1.6u
  meas tran base find v(xp.xch.shp) at=0.99u
  meas tran top max v(xp.xch.shp) from=1u to=1.6u
  let amplitude_mv = (top - base) * 1000
  echo "peak_$index = $&amplitude_mv"
  let next = $index + 1
  set index = $&next
  destroy all
end
.endc
.end
