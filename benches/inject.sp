test charge from the injector against a detector charge of the same size, and the strobe's pedestal
* three runs from the awake channel: a 1 fC detector charge; a step of the injection levels set
* to 1 fC over the datasheet's Cinj, injected by the strobe's rising edge; and the strobe rising
* and falling with the two levels equal, which should leave shp still
.param cdet=80f ileak=0 qin=0 tq=1u code=16 vth=1.6
* the datasheet's Cinj at tt, from the model bench's fit of the extracted core
.param cinj_recipe=6.4f
.param vinj_lo=0.4 step_on=0 strobe_on=1
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
ren ens en 1k
vvth vth 0 {vth}
xch vdd 0 en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit channel
xdet in 0 detector
chit hit 0 5f

* trim code 16, through the tester's lines
vtrim4 trim4s 0 {vddd}
rtrim4 trim4s trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* injection levels through 1 kOhm with 1 pF of line each, as a tester drives them
vinjlo lo 0 {vinj_lo}
rinjlo lo vinj_lo 1k
clinelo vinj_lo 0 1p
vinjhi hi 0 {vinj_lo + step_on * 1f / cinj_recipe}
rinjhi hi vinj_hi 1k
clinehi vinj_hi 0 1p

* strobe from the logic: up at 1 us, down at 3 us, 1 ns edges
vstrobe strobes 0 pwl(0 0 1u 0 1.001u {vddd * strobe_on} 3u {vddd * strobe_on} 3.001u 0)
rstrobe strobes strobe 1k

.control
set num_threads=1
save v(xch.shp)

* detector charge, strobe held low
alterparam qin = 1f
alterparam step_on = 0
alterparam strobe_on = 0
reset
tran 0.2n 2.9u
meas tran det_base find v(xch.shp) at=0.99u
meas tran det_top max v(xch.shp) from=1u to=2.9u
let det_mv = (det_top - det_base) * 1000
set det = $&det_mv
destroy all

* strobe with equal levels: its pedestal at each edge
alterparam qin = 0
alterparam step_on = 0
alterparam strobe_on = 1
reset
tran 0.2n 5u
meas tran ped_base find v(xch.shp) at=0.99u
meas tran ped_rise_max max v(xch.shp) from=1u to=2.99u
meas tran ped_rise_min min v(xch.shp) from=1u to=2.99u
meas tran ped_fall_max max v(xch.shp) from=3u to=5u
meas tran ped_fall_min min v(xch.shp) from=3u to=5u
let rise_up = abs(ped_rise_max - ped_base) * 1000
let rise_down = abs(ped_rise_min - ped_base) * 1000
let fall_up = abs(ped_fall_max - ped_base) * 1000
let fall_down = abs(ped_fall_min - ped_base) * 1000
compose rise values $&rise_up $&rise_down
compose fall values $&fall_up $&fall_down
let ped_rise_mv = vecmax(rise)
let ped_fall_mv = vecmax(fall)
set ped_rise = $&ped_rise_mv
set ped_fall = $&ped_fall_mv
destroy all

* a 1 fC step of the levels by the datasheet's recipe, injected by the rising edge
alterparam qin = 0
alterparam step_on = 1
alterparam strobe_on = 1
reset
tran 0.2n 2.9u
meas tran inj_base find v(xch.shp) at=0.99u
meas tran inj_top max v(xch.shp) from=1u to=2.9u
let inj_mv = (inj_top - inj_base) * 1000
set inj = $&inj_mv
destroy all

compose pedestals values $ped_rise $ped_fall
let charge_fc = $inj / $det
let pedestal_mv = vecmax(pedestals)
echo "det_mv = $det"
echo "inj_mv = $inj"
echo "ped_rise_mv = $ped_rise"
echo "ped_fall_mv = $ped_fall"
echo "charge_fc = $&charge_fc"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
