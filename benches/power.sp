supply power of the awake channel, each block on its own supply sense
.param cdet=80f ileak=0 qin=0 tq=1 code=16 vinj_lo=0.4 vinj_hi=0.4 vth=1.6
.csparam supply_volts={vdd}
.include $ROOT/benches/detector.spice

vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vcore vdd vdd_core 0
vcmp vdd vdd_cmp 0
ven ens 0 {vddd}
ren ens en 1k
vvth vths 0 {vth}
rvth vths vth 1k
vtrim4 trim4s 0 {vddd}
rtrim4 trim4s trim4 1k
vinj vinjs 0 {vinj_lo}
rinj vinjs vinj 1k

xbias vdd_bias 0 en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready bias
xcore vdd_core 0 en in shp 0 vinj vinj ib_pre ib_cas ib_shp ib_fb core
xcmp vdd_cmp 0 en ready shp vth 0 0 0 0 trim4 ib_cmp ib_dac hit comparator
xdet in 0 detector
chit hit 0 5f

.control
set num_threads=1
save i(vdd) i(vbias) i(vcore) i(vcmp)
tran 1n 3u
meas tran supply avg i(vdd) from=2u to=3u
meas tran bias avg i(vbias) from=2u to=3u
meas tran core avg i(vcore) from=2u to=3u
meas tran comparator avg i(vcmp) from=2u to=3u
let awake_uw = -supply * supply_volts * 1e6
echo "awake_uw = $&awake_uw"
let bias_ua = bias * 1e6
let core_ua = core * 1e6
let comparator_ua = comparator * 1e6
echo "bias_ua = $&bias_ua"
echo "core_ua = $&core_ua"
echo "comparator_ua = $&comparator_ua"
.endc
.end
