bias start-up from zero current, enable edge and supply ramp
.param vdd=1.8 vddd=1.8 cdet=0 ileak=0 qin=0

* enable edge, supply steady
vdde vdde 0 {vdd}
venable enable_source 0 pulse(0 {vddd} 0.2u 3n 3n 10u 20u)
renable enable_source en_edge 1k
xedge vdde 0 en_edge pre_e cas_e shp_e cmp_e dac_e fb_e ref_e bias
vsensee pre_e sense_e 0
xloade vdde sense_e cas_e shp_e cmp_e dac_e fb_e bias_loads

* supply ramp, enable tied high
vddr vddr 0 pwl(0 0 0.2u 0 1.2u {vdd})
rtie vddr en_ramp 1k
xramp vddr 0 en_ramp pre_r cas_r shp_r cmp_r dac_r fb_r ref_r bias
vsenser pre_r sense_r 0
xloadr vddr sense_r cas_r shp_r cmp_r dac_r fb_r bias_loads

* receiving diodes, mirror gates and wire loads
.subckt bias_loads vdd ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb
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
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=11.5 l=4 ad=3.335 as=3.335 pd=23.58 ps=23.58
xgdac 0 ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=47 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfb ib_fb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwpre ib_pre 0 3f
cwcas ib_cas 0 3f
cwshp ib_shp 0 3f
cwcmp ib_cmp 0 3f
cwdac ib_dac 0 3f
cwfb ib_fb 0 3f
.ends bias_loads

* trapezoidal integration rings in the current of the large gate loads, so gear is used
.option method=gear

.control
set num_threads=1
save vdde#branch vddr#branch vsensee#branch vsenser#branch
tran 1n 4u 0 2n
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
let over_edge = vecmax((iedge gt high_edge)*time)
let over_ramp = vecmax((iramp gt high_ramp)*time)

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
echo "settle_us = $&settle"
echo "iref_ua = $&iref"
echo "supply_ua = $&supply"
.endc
.end
