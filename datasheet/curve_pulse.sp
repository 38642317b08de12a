pulse shapes at the shaper output for the datasheet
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
set wr_singlescale
set wr_vecnames
save v(xp.xch.shp) v(xp.xch.xcore.pre)
tran 1n 6u
wrdata pulse_1f.txt v(xp.xch.shp) v(xp.xch.xcore.pre)
destroy all
alterparam qin = 4f
reset
tran 1n 6u
wrdata pulse_4f.txt v(xp.xch.shp) v(xp.xch.xcore.pre)
echo "written = 1"
.endc
.end
