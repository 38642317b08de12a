bias start-up from zero current: enable edge, supply ramp and re-enables after short sleeps
.param cdet=0 ileak=0 qin=0 wake_at=31u

* enable edge, supply steady
vdde vdde 0 {vdd}
venable enable_source 0 pulse(0 {vddd} 0.2u 3n 3n 40u 80u)
renable enable_source en_edge 1k
xedge vdde 0 en_edge pre_e cas_e shp_e cmp_e dac_e fb_e ref_e ready_e bias
vsensee pre_e sense_e 0
xloade vdde sense_e cas_e shp_e cmp_e dac_e fb_e ref_e ready_e bias_loads

* supply ramp, enable tied high
vddr vddr 0 pwl(0 0 0.2u 0 1.2u {vdd})
rtie vddr en_ramp 1k
xramp vddr 0 en_ramp pre_r cas_r shp_r cmp_r dac_r fb_r ref_r ready_r bias
vsenser pre_r sense_r 0
xloadr vddr sense_r cas_r shp_r cmp_r dac_r fb_r ref_r ready_r bias_loads

* sleeps from the awake operating point, each ending at wake_at
vdds vdds 0 {vdd}
vsleep0u2 sleep_source0u2 0 pwl(0 {vddd} {wake_at - 0.2u} {vddd} {wake_at - 0.2u + 3n} 0 {wake_at} 0 {wake_at + 3n} {vddd})
rsleep0u2 sleep_source0u2 en_0u2 1k
xsleep0u2 vdds 0 en_0u2 pre_0u2 cas_0u2 shp_0u2 cmp_0u2 dac_0u2 fb_0u2 ref_0u2 ready_0u2 bias
vsense0u2 pre_0u2 sense_0u2 0
xload0u2 vdds sense_0u2 cas_0u2 shp_0u2 cmp_0u2 dac_0u2 fb_0u2 ref_0u2 ready_0u2 bias_loads

vsleep1u sleep_source1u 0 pwl(0 {vddd} {wake_at - 1u} {vddd} {wake_at - 1u + 3n} 0 {wake_at} 0 {wake_at + 3n} {vddd})
rsleep1u sleep_source1u en_1u 1k
xsleep1u vdds 0 en_1u pre_1u cas_1u shp_1u cmp_1u dac_1u fb_1u ref_1u ready_1u bias
vsense1u pre_1u sense_1u 0
xload1u vdds sense_1u cas_1u shp_1u cmp_1u dac_1u fb_1u ref_1u ready_1u bias_loads

vsleep3u sleep_source3u 0 pwl(0 {vddd} {wake_at - 3u} {vddd} {wake_at - 3u + 3n} 0 {wake_at} 0 {wake_at + 3n} {vddd})
rsleep3u sleep_source3u en_3u 1k
xsleep3u vdds 0 en_3u pre_3u cas_3u shp_3u cmp_3u dac_3u fb_3u ref_3u ready_3u bias
vsense3u pre_3u sense_3u 0
xload3u vdds sense_3u cas_3u shp_3u cmp_3u dac_3u fb_3u ref_3u ready_3u bias_loads

vsleep10u sleep_source10u 0 pwl(0 {vddd} {wake_at - 10u} {vddd} {wake_at - 10u + 3n} 0 {wake_at} 0 {wake_at + 3n} {vddd})
rsleep10u sleep_source10u en_10u 1k
xsleep10u vdds 0 en_10u pre_10u cas_10u shp_10u cmp_10u dac_10u fb_10u ref_10u ready_10u bias
vsense10u pre_10u sense_10u 0
xload10u vdds sense_10u cas_10u shp_10u cmp_10u dac_10u fb_10u ref_10u ready_10u bias_loads

vsleep30u sleep_source30u 0 pwl(0 {vddd} {wake_at - 30u} {vddd} {wake_at - 30u + 3n} 0 {wake_at} 0 {wake_at + 3n} {vddd})
rsleep30u sleep_source30u en_30u 1k
xsleep30u vdds 0 en_30u pre_30u cas_30u shp_30u cmp_30u dac_30u fb_30u ref_30u ready_30u bias
vsense30u pre_30u sense_30u 0
xload30u vdds sense_30u cas_30u shp_30u cmp_30u dac_30u fb_30u ref_30u ready_30u bias_loads

* receiving diodes, mirror gates and wire loads
.subckt bias_loads vdd ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready
xdpre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpre 0 ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=17 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcas1 casmid ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcas2 ib_cas ib_cas casmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgcas vdd ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdshp ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgshp vdd ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdfb1 ib_fb ib_fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb2 ib_fb ib_fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgfb 0 ib_fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcmp 0 ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58
xgdac 0 ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=47 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfb ib_fb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwpre ib_pre 0 3f
cwcas ib_cas 0 3f
cwshp ib_shp 0 3f
cwcmp ib_cmp 0 3f
cwdac ib_dac 0 3f
cwfb ib_fb 0 3f
cwref ref_shp 0 1.6p
cwready ready 0 0.2p
.ends bias_loads

* trapezoidal integration rings in the current of the large gate loads, so gear is used
.option method=gear

.control
set num_threads=1
save vdde#branch vddr#branch vsensee#branch vsenser#branch vsense0u2#branch vsense1u#branch vsense3u#branch vsense10u#branch vsense30u#branch
tran 2n 35u 0 10n
let iedge = vsensee#branch
let iramp = vsenser#branch
let ibias = -vdde#branch

* final values
meas tran final_edge avg iedge from=3.6u to=4u
meas tran final_ramp avg iramp from=3.6u to=4u
meas tran supply_average avg ibias from=3.6u to=4u
let high_edge = 1.02*final_edge
let low_edge = 0.98*final_edge
let high_ramp = 1.02*final_ramp
let low_ramp = 0.98*final_ramp

* last exit from the 2 % band
* the low crossing must be found, an overshoot need not exist, so the high side is taken from the waveform
let enter_edge = 1e-3
let enter_ramp = 1e-3
meas tran enter_edge when iedge=low_edge cross=last
meas tran enter_ramp when iramp=low_ramp cross=last
let over_edge = vecmax((iedge gt high_edge)*time*(time lt 4u))
let over_ramp = vecmax((iramp gt high_ramp)*time*(time lt 4u))

let settle_edge = (max(enter_edge, over_edge) - 0.2u)/1u
* the ramp case counts from the end of the ramp, because the core cannot run below about 1.4 V
let settle_ramp = max(0, (max(enter_ramp, over_ramp) - 1.2u)/1u)
let from_ramp_start = (max(enter_ramp, over_ramp) - 0.2u)/1u
let settle = max(settle_edge, settle_ramp)
let iref = min(final_edge, final_ramp)/1u
let supply = supply_average/1u
if iref < 0.5
  echo "reference did not start"
  let settle = 1000
end
echo "settle_edge_us = $&settle_edge"
echo "settle_ramp_us = $&settle_ramp"
echo "from_ramp_start_us = $&from_ramp_start"

* re-enables after a sleep, counted from the wake edge
foreach sleep 0u2 1u 3u 10u 30u
  let isleep = vsense{$sleep}#branch
  meas tran final_sleep avg isleep from=34.6u to=35u
  let high_sleep = 1.02*final_sleep
  let low_sleep = 0.98*final_sleep
  let enter_sleep = 1e-3
  meas tran enter_sleep when isleep=low_sleep cross=last
  let over_sleep = vecmax((isleep gt high_sleep)*time)
  let settle_sleep = max(0, (max(enter_sleep, over_sleep) - 31u)/1u)
  if final_sleep/final_edge lt 0.98
    echo "reference did not restart after the $sleep sleep"
    let settle_sleep = 1000
  end
  echo "settle_sleep_{$sleep}_us = $&settle_sleep"
  let settle = max(settle, settle_sleep)
end

echo "settle_us = $&settle"
echo "iref_ua = $&iref"
echo "supply_ua = $&supply"
.endc
.end
