shaper loop gain by two current injections at the gate and the output
.param cdet=80f ileak=0

vdd vdd 0 {vdd}
ven ens 0 {vddd}
ren ens en 1k
xb vdd 0 en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready bias
xc vdd 0 en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb core

* detector and injector levels
cdet in 0 {cdet}
ileak 0 in dc {ileak}
vstrobe strobe 0 0
vinj vinjs 0 0.4
rinjlo vinjs vinj_lo 1k
rinjhi vinjs vinj_hi 1k

* comparator bias lines
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58

* comparator input half and estimated wire load on shp
xtail tail ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput vdd shp tail 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire shp 0 5f

* injections, switched on one at a time
ig 0 xc.xshp_g dc 0 ac 0
is 0 shp dc 0 ac 0

.control
set num_threads=1
save v(xc.xshp_g) v(shp)
op
echo "baseline_v = $&v(shp)"

alter ig acmag=1
ac dec 50 1k 10g
alter ig acmag=0
alter is acmag=1
ac dec 50 1k 10g

* two-port admittances from the four node voltages
let v1a = ac1.v(xc.xshp_g)
let v2a = ac1.v(shp)
let v1b = v(xc.xshp_g)
let v2b = v(shp)
let det = v1a*v2b - v1b*v2a
let y11 = v2b/det
let y12 = -v1b/det
let y21 = -v2a/det
let y22 = v1a/det

* return ratio of the amplifier with the feedback network around it
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_mag=1 fall=last
meas ac phase_at_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
