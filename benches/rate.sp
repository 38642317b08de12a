ten 1 fC pulses 0.5 us apart, threshold at the 0.5 fC level, hits and pulse heights over the train
.param cdet=80f ileak=0 qin=0 tq=1 vinj_lo=0.4 vth=1.6
.param train_at=7u spacing=0.5u
.csparam supply_volts={vddd} train_at={train_at} spacing={spacing}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/detector.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
ren ens en 1k
xch vdd 0 en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit channel
xdet in 0 detector
chit hit 0 5f

* tester levels, trim code 16
vtrim4 trim4s 0 {vddd}
rtrim4 trim4s trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rstrobe strobe 0 1k
vinj injs 0 {vinj_lo}
rinjlo injs vinj_lo 1k
rinjhi injs vinj_hi 1k

* charges, holes in 5 ns pulses
* the train repeats without end, so the run stops before an eleventh pulse
iqcal 0 in pulse(0 {1f / 5n} 1u 0.5n 0.5n 4.5n 1)
iqtrain 0 in pulse(0 {1f / 5n} {train_at} 0.5n 0.5n 4.5n {spacing})

* tester's threshold at the 0.5 fC level
* it is held high through the 1 fC calibration pulse and comes down once shp has settled
ebuffer level 0 xch.shp 0 1
sbase level held window 0 hold
.model hold sw vt=0.5 vh=0 ron=100 roff=1e15
vwindow window 0 pwl(0 0 0.5u 0 0.501u 1 0.95u 1 0.951u 0)
cbase held 0 1p
bpeak 0 peak i = time < 0.98u ? (v(held) - v(peak)) * 1e-4 : (v(level) > v(peak) && time < 1.6u ? (v(level) - v(peak)) * 1e-4 : 0)
cpeak peak 0 1p
vraise raise 0 pwl(0 1 {train_at - 1u} 1 {train_at - 0.9u} 0)
bthreshold vths 0 v = v(raise) * {vth} + (1 - v(raise)) * (v(held) + 0.5 * (v(peak) - v(held)))
rthreshold vths vth 1k

.control
set num_threads=1

* optran off: a failed operating point must stop the run, not become a transient one
optran 1 1 1 0 10u 0
save v(hit) v(xch.shp) v(held) v(peak)
let stop = train_at + 10 * spacing - 50n
tran 1n $&stop 0 10n
if $sim_status ne 0
  echo "no operating point, or the transient stopped"
  quit 1
end

* 1 fC calibration
meas tran held find v(held) at=$&train_at
meas tran peak find v(peak) at=$&train_at
let gain_mv_fc = (peak - held) * 1000
echo "gain_mv_fc = $&gain_mv_fc"
if gain_mv_fc lt 10
  echo "the calibration pulse did not reach shp"
  quit 1
end

* rising edges of hit over the train
let high = v(hit) gt supply_volts / 2
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0
let inside = time[1,points-1] ge train_at
let hits = floor(mean(rises * inside) * length(rises) + 0.5)
echo "hits = $&hits"

* heights from the baseline before the train
let before = train_at - 10n
meas tran base find v(xch.shp) at=$&before
let heights = vector(10)
let pulse = 0
while pulse lt 10
  let from = train_at + pulse * spacing
  let to = from + spacing - 50n
  meas tran top max v(xch.shp) from=$&from to=$&to
  let height = (top - base) * 1000
  let heights[pulse] = height
  let pulse = pulse + 1
  echo "height_{$&pulse}_mv = $&height"
end
let height_loss_pct = vecmax(heights[0] - heights) / heights[0] * 100
echo "height_loss_pct = $&height_loss_pct"
.endc
.end
