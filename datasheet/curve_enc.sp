noise against detector capacitance for the datasheet
.param cdet=80f ileak=1n qin=1f tq=1u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
vvth vth 0 dc {vth} ac 1
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
* detector capacitance in fF: 0 40 80 120 160, printed by index
set index = 0
foreach c 0f 40f 80f 120f 160f
  alterparam cdet = $c
  reset
  tran 0.2n 1.6u
  meas tran base find v(xp.xch.shp) at=0.99u
  meas tran top max v(xp.xch.shp) from=1u to=1.6u
  let volts_per_electron = (top - base) * 1.602177e-19 / 1e-15
  set volts_per_electron = $&volts_per_electron
  destroy all
  noise v(xp.xch.shp) vvth dec 20 1k 10g
  let enc = onoise_total / $volts_per_electron
  echo "enc_$index = $&enc"
  let next = $index + 1
  set index = $&next
  destroy all
end
.endc
.end
