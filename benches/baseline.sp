settled awake shaper baseline against detector leakage and supply
.param cdet=80f vinj_lo=0.4 vth=1.6
.param supply_low=1.7 supply_high=1.9
.include $ROOT/circuits/channel.spice

* four channels, each with its own detector and leakage
* the two at 1.7 and 1.9 V take their enable and tester levels from their own supply
vdd vdd 0 {vdd}
vlow low 0 {supply_low}
vhigh high 0 {supply_high}
ven ens 0 {vddd}
vvth vths 0 {vth}
vinj injs 0 {vinj_lo}

xnominal vdd 0 en_nominal in_nominal vth_nominal 0 0 0 0 trim4_nominal 0 vinj_nominal vinj_nominal hit_nominal channel
cnominal in_nominal 0 {cdet}
inominal 0 in_nominal dc 0
ren_nominal ens en_nominal 1k
rtrim_nominal ens trim4_nominal 1k
chit_nominal hit_nominal 0 5f

xleaky vdd 0 en_leaky in_leaky vth_leaky 0 0 0 0 trim4_leaky 0 vinj_leaky vinj_leaky hit_leaky channel
cleaky in_leaky 0 {cdet}
ileaky 0 in_leaky dc 1n
ren_leaky ens en_leaky 1k
rtrim_leaky ens trim4_leaky 1k
chit_leaky hit_leaky 0 5f

xlow low 0 en_low in_low vth_low 0 0 0 0 trim4_low 0 vinj_low vinj_low hit_low channel
clow in_low 0 {cdet}
ilow 0 in_low dc 0
ren_low low en_low 1k
rtrim_low low trim4_low 1k
chit_low hit_low 0 5f

xhigh high 0 en_high in_high vth_high 0 0 0 0 trim4_high 0 vinj_high vinj_high hit_high channel
chigh in_high 0 {cdet}
ihigh 0 in_high dc 0
ren_high high en_high 1k
rtrim_high high trim4_high 1k
chit_high hit_high 0 5f

* shared tester levels, threshold held high
rvth_nominal vths vth_nominal 1k
rvth_leaky vths vth_leaky 1k
rvth_low vths vth_low 1k
rvth_high vths vth_high 1k
rinj_nominal injs vinj_nominal 1k
rinj_leaky injs vinj_leaky 1k
rinj_low injs vinj_low 1k
rinj_high injs vinj_high 1k

.control
set num_threads=1

* optran off: a failed operating point must stop the run, not become a transient one
optran 1 1 1 0 10u 0
save v(xnominal.shp) v(xleaky.shp) v(xlow.shp) v(xhigh.shp)
tran 20n 1u
if $sim_status ne 0
  echo "no operating point, or the transient stopped"
  quit 1
end

meas tran nominal find v(xnominal.shp) at=1u
meas tran leaky find v(xleaky.shp) at=1u
meas tran low find v(xlow.shp) at=1u
meas tran high find v(xhigh.shp) at=1u
meas tran nominal_start find v(xnominal.shp) at=0
let baseline_mv = nominal * 1000
let drift_mv = abs(nominal - nominal_start) * 1000
let leakage_shift_mv = abs(leaky - nominal) * 1000
let supply_shift_mv = (low - high) * 1000
echo "baseline_mv = $&baseline_mv"
echo "drift_mv = $&drift_mv"
echo "leakage_shift_mv = $&leakage_shift_mv"
echo "supply_shift_mv = $&supply_shift_mv"
.endc
.end
