wake-up from sleep for the datasheet
.param cdet=80f ileak=1n qin=1f tq=4.2u code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice
.include $ROOT/benches/pixel.spice

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 0.5u 0 0.505u {vddd})
vvth vth 0 {vth}
xp vdd 0 ens vth hit pixel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xp.xch.shp) v(xp.xch.ready) v(xp.xch.xcore.pre) v(xp.xch.ib_pre)
tran 2n 6u
wrdata wake.txt v(xp.xch.shp) v(xp.xch.ready) v(xp.xch.xcore.pre) v(xp.xch.ib_pre)
echo "written = 1"
.endc
.end
