one rising edge of hit for each single pulse of 0.4, 1, 2 and 4 fC, threshold 0.2 fC above the baseline
.param cdet=80f ileak=0 qin=0 tq=1 vinj_lo=0.4 vth=1.6
.param first_at=7u spacing=6u
.csparam supply_volts={vddd} first_at={first_at} spacing={spacing}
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
* shp takes about 4 us to settle within 1 mV after a 4 fC pulse at ff_hot, so the pulses stand 6 us apart
iqcal 0 in pulse(0 {1f / 5n} 1u 0.5n 0.5n 4.5n 1)
iq1 0 in pulse(0 {0.4f / 5n} {first_at} 0.5n 0.5n 4.5n 1)
iq2 0 in pulse(0 {1f / 5n} {first_at + spacing} 0.5n 0.5n 4.5n 1)
iq3 0 in pulse(0 {2f / 5n} {first_at + 2 * spacing} 0.5n 0.5n 4.5n 1)
iq4 0 in pulse(0 {4f / 5n} {first_at + 3 * spacing} 0.5n 0.5n 4.5n 1)

* tester's threshold, 0.2 fC above the baseline
* it is held high through the 1 fC calibration pulse and comes down once shp has settled
ebuffer level 0 xch.shp 0 1
sbase level held window 0 hold
.model hold sw vt=0.5 vh=0 ron=100 roff=1e15
vwindow window 0 pwl(0 0 0.5u 0 0.501u 1 0.95u 1 0.951u 0)
cbase held 0 1p
bpeak 0 peak i = time < 0.98u ? (v(held) - v(peak)) * 1e-4 : (v(level) > v(peak) && time < 1.6u ? (v(level) - v(peak)) * 1e-4 : 0)
cpeak peak 0 1p
vraise raise 0 pwl(0 1 {first_at - 1u} 1 {first_at - 0.9u} 0)
bthreshold vths 0 v = v(raise) * {vth} + (1 - v(raise)) * (v(held) + 0.2 * (v(peak) - v(held)))
rthreshold vths vth 1k

.control
set num_threads=1

* optran off: a failed operating point must stop the run, not become a transient one
optran 1 1 1 0 10u 0
save v(hit) v(vth) v(held) v(peak)
let stop = first_at + 4 * spacing
tran 1n $&stop 0 10n
if $sim_status ne 0
  echo "no operating point, or the transient stopped"
  quit 1
end

* 1 fC calibration
meas tran held find v(held) at=$&first_at
meas tran peak find v(peak) at=$&first_at
meas tran threshold find v(vth) at=$&first_at
let gain_mv_fc = (peak - held) * 1000
let threshold_mv = (threshold - held) * 1000
echo "gain_mv_fc = $&gain_mv_fc"
echo "threshold_mv = $&threshold_mv"
if gain_mv_fc lt 10
  echo "the calibration pulse did not reach shp"
  quit 1
end

* rising edges of hit in each pulse's window
let high = v(hit) gt supply_volts / 2
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0
let at = time[1,points-1]
let counts = vector(4)
let pulse = 0
while pulse lt 4
  let start = first_at + pulse * spacing
  let inside = (at ge start) * (at lt start + spacing)
  let counts[pulse] = floor(mean(rises * inside) * length(rises) + 0.5)
  let pulse = pulse + 1
end
let edges_0p4fc = counts[0]
let edges_1fc = counts[1]
let edges_2fc = counts[2]
let edges_4fc = counts[3]
let hits_off = vecmax(abs(counts - 1))
echo "edges_0p4fc = $&edges_0p4fc"
echo "edges_1fc = $&edges_1fc"
echo "edges_2fc = $&edges_2fc"
echo "edges_4fc = $&edges_4fc"
echo "hits_off = $&hits_off"
.endc
.end
