.subckt preamp vdd vss en in pre ib_pre ib_cas ib_fb fbgate release

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input device
* 13.5 uA at gm/Id 10, about 17 fF of gate
xin1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* folding sink
* 17 times the ib_pre diode, long and at 0.25 V saturation voltage for a low noise current
xpred ib_pre ib_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsink fold sinkgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=17 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpreoff ib_pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink gate filter
* without it the ib_pre diode noise is mirrored 17 times into the sink and dominates the enc
* the bypass shorts the filter until the filter timer cuts it, so it does not slow the wake-up
xsinkr1 sinkmid vss ib_pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkr2 sinkgate vss sinkmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkby sinkgate bypasscut ib_pre ib_pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* its dummy, the same device with source and drain on the held gate and driven from the opposite
* phase, takes back the charge that the bypass leaves on the gate when it is cut
xsinkbyd sinkgate bypassb sinkgate ib_pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkcap sinkgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* nmos cascode
xcas pre vcas fold vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded pmos load and its reference
xcasd1 casdmid ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasd2 ib_cas ib_cas casdmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 loadmid loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 pre loadgate loadmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasoff ib_cas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load gate filter
* the load and the cascode gate bias mirror ib_cas noise straight into pre, so their gates are held
* behind a subthreshold device of about 1 GOhm
* every filter device sits in the well of its own line, so the held node sees no junction leakage
xloadr loadgate vss ib_cas ib_cas sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadby loadgate bypasscut ib_cas ib_cas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadbyd loadgate bypassb loadgate ib_cas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate bias
xvcas1 vcasmid loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas2 vcas loadgate vcasmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcasd1 vcas vcas vcasdiode1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcasd2 vcasdiode1 vcas vcasdiode2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcasd3 vcasdiode2 vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* noise on the cascode gate moves the folding node and with it the input pair's current
xvcascap vcas vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* feedback capacitor
* six units of the injection capacitor, so the test charge follows Cf
* about 40 fF against the reset line's 70 fF of channel, so the line returns pre without ring-back
xcf1 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcf2 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcf3 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcf4 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcf5 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xcf6 in pre sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* compensation
* 35 fF on pre holds the margin with no detector, where the feedback factor is largest
xcomp pre vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* reset gate replica
* runs at 1 uA, four times the ib_fb share, so the reset gate settles before the release
xfbd ib_fb ib_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfboff ib_fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepsw reptop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepin1 repmid inlevel reptop reptop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepin2 inlevel inlevel repmid reptop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepfb fbgate fbgate inlevel vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepsink fbgate repgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbcap fbgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfbpark fbgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica sink gate filter
* the reset gate couples to in through its channel, and ib_fb noise on it acts as parallel noise
* the reset gate itself stays on its replica diode, because behind a filter it follows pre and costs linearity at ff_hot
xrepr repgate vss ib_fb ib_fb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepby repgate bypasscut ib_fb ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepbyd repgate bypassb repgate ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrepcap repgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset device
* the n-well is tied to vdd, not to in, since with the well on in the channel charge near pre pinches off on a large step and the gain rises 41 % from 0.4 to 4 fC
* five segments, so the simulation sees a distributed channel instead of half its charge lumped on each end
xrf1 in fbgate rf1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrf2 rf1 fbgate rf2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrf3 rf2 fbgate rf3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrf4 rf3 fbgate rf4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrf5 rf4 fbgate pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sleep parking
* the park opens on its own ramp, faster than the release ramp, rather than on en, to keep pre and in at vdd while the bias and the reset gate come up
xpark pre parkramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparktimer parkramp ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkcap parkramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xparkoff parkramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filter timer
* a slower copy of the release ramp cuts the bypasses once the release has settled
* the bypass gates switch hard through two inverters, because a bypass gate on the ramp itself
* goes weak long before the cut and leaves its held gate behind at ss_cold
xbypasstimer bypassramp ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypasscap bypassramp vss sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
xbypassoff bypassramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latched to vdd once it trips, so the ramp stops moving when the held gates are cut
xbypasslatch bypassramp bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypassinvp bypassb bypassramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypassinvn bypassb bypassramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypasscutp bypasscut bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypasscutn bypasscut bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fast reset switch across cf
* minimum size, because most of its channel charge (about 1 fC) lands on in when it opens
xreset in release pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release timer
* releases about 0.8 us after en; the switches turn off on the slow part of the ramp, and the latch
* then takes it to vdd at once, because its slow last volt coupled into in, pre and g until 4 us
* after en at the cold corners; the inverter trips high, so at ff, 70 C the latch comes only once
* the switches are off and ref is not cut hard
xtimer release ib_cas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimercap release vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xtimeroff release enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreleaselatch release releaseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreleaseinvp releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleaseinvn releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends preamp
