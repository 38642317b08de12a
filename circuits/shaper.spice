.subckt shaper vdd vss en in pre shp ib_shp ib_fb fbgate release

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkp ib_shp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkn ib_fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias diodes
xdshp1 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdshp2 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb ib_fb ib_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pole-zero network
* twice the preamplifier's reset line, unit for unit, so it carries the same decaying current and
* cancels the decay, distributed line included; C1 is twice Cf, with g routed clear of the
* swinging nets (a thirteenth unit left an undershoot of 6 % at ss_hot)
xc1a pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1b pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1c pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1d pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1e pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1f pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1g pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1h pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1i pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1j pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1k pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xc1l pre g sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xpza1 pre fbgate pza1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpza2 pza1 fbgate pza2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpza3 pza2 fbgate pza3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpza4 pza3 fbgate pza4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpza5 pza4 fbgate g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzb1 pre fbgate pzb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzb2 pzb1 fbgate pzb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzb3 pzb2 fbgate pzb3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzb4 pzb3 fbgate pzb4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpzb5 pzb4 fbgate g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference of the pair
* the pair lands g on the pixel's own in level, so the preamplifier input's offsets cancel; the
* bypass follows in only while the fast reset still joins in to pre, and its gate is that reset's,
* so a photon then leaves no trace; both devices sit in the well of in, so no junction pulls ref
xrefr ref in in in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefby ref release in in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefcap ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* g joins pre on the same gate, so at the cut the pair is balanced and every gate on ref is
* where it stays; a gate that moves after the cut leaves its charge on ref for the exposure
xgby g release pre pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* n-type for matching: 16 um2 a side, about 1.2 mV of offset
xm11 shp g tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm12 shp g tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm21 md ref tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm22 md ref tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail10 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail11 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail12 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail13 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail14 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail15 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail16 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail17 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail18 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail19 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail20 tl fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
* on its own diode; with its output gate held behind a filter, the tail current's slow settling
* after the wake-up unbalanced the pair and moved shp by 8 mV for each mV on the tail's gate
* short and wide, the same area as 4/4 with half its saturation voltage, so the output keeps its
* saturation at the 4 fC top with fast devices at 1.7 V and 70 C
xmd1 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd4 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo1 shp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2 shp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3 shp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo4 shp md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output load
* sets the amplifier's rise against the wiring, so the peaking time follows a drawn part
xcl shp vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* feedback
* two segments behind a divider of one third, so the feedback's resistance is three times theirs
* and its channel, a distributed line, stays short against the pulse
* C2 with the drawn core's 2 fF from shp to g and the pair's overlap sets about 80 mV/fC at tt,
* so the 4 fC top stays 0.36 V or more under vdd with fast devices at 70 C
xc2 shp g sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xf1 ret fbf f1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2 f1 fbf g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the segments' gate sits behind a filter with nothing else on it, so during a pulse it follows
* their channel and they conduct as a resistor; on the reset gate itself the rising end opened
* them and the gain fell 4 % from 1 to 4 fC
xfbfr fbf fbgate fbgate fbgate sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbfby fbf cut fbgate fbgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbfbyd fbf timerb fbf fbgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shift
* the divider's midpoint returns the feedback at the level of g: its top is a copy of shp and its
* foot a copy of ref, each lifted by the same 0.12 V, so shp sits three lifts under ref, which
* clears the pair's tail at ss and the 4 fC swing at ff
* each lift is a low-threshold follower and a regular diode on one source, their currents made
* equal by a local mirror, so it is a difference of two thresholds and follows no bias ratio
* the sinks, like the pair's tail, take fngate
* copy of shp
xfol1 yd shp ya vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xyd1 y y ya vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* short, so the copy's output keeps its saturation with a 4 fC pulse on shp at 1.9 V
xym1 yd yd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xym2 yd yd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyo1 y yd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyo2 y yd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyk1 ya fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xyk2 ya fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xyk3 ya fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xyk4 ya fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* foot
* taken from ref, not in: on in its gates added to the detector's capacitance and it carried in's
* noise into the feedback
xfa1 fd ref fa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfa2 fd ref fa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb1 foot foot fa vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb2 foot foot fa vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfm1 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm2 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm3 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm4 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo1 foot fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo2 foot fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo3 foot fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfo4 foot fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfk1 fa fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xfk2 fa fngate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* divider, each leg drawn as 25 um pieces in series
* the capacitor across the upper leg passes the pulse at the same third as the level, against the
* wiring on the midpoint
xcc y ret sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlu1 y lu1 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu2 lu1 lu2 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu3 lu2 lu3 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu4 lu3 lu4 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu5 lu4 lu5 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu6 lu5 lu6 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu7 lu6 lu7 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu8 lu7 lu8 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu9 lu8 lu9 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu10 lu9 lu10 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu11 lu10 lu11 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu12 lu11 lu12 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu13 lu12 lu13 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu14 lu13 lu14 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu15 lu14 lu15 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu16 lu15 lu16 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu17 lu16 lu17 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu18 lu17 lu18 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu19 lu18 lu19 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu20 lu19 lu20 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu21 lu20 lu21 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu22 lu21 lu22 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu23 lu22 lu23 vss sky130_fd_pr__res_high_po_0p35 l=25
xlu24 lu23 ret vss sky130_fd_pr__res_high_po_0p35 l=25
xll1 ret ll1 vss sky130_fd_pr__res_high_po_0p35 l=25
xll2 ll1 ll2 vss sky130_fd_pr__res_high_po_0p35 l=25
xll3 ll2 ll3 vss sky130_fd_pr__res_high_po_0p35 l=25
xll4 ll3 ll4 vss sky130_fd_pr__res_high_po_0p35 l=25
xll5 ll4 ll5 vss sky130_fd_pr__res_high_po_0p35 l=25
xll6 ll5 ll6 vss sky130_fd_pr__res_high_po_0p35 l=25
xll7 ll6 ll7 vss sky130_fd_pr__res_high_po_0p35 l=25
xll8 ll7 ll8 vss sky130_fd_pr__res_high_po_0p35 l=25
xll9 ll8 ll9 vss sky130_fd_pr__res_high_po_0p35 l=25
xll10 ll9 ll10 vss sky130_fd_pr__res_high_po_0p35 l=25
xll11 ll10 ll11 vss sky130_fd_pr__res_high_po_0p35 l=25
xll12 ll11 foot vss sky130_fd_pr__res_high_po_0p35 l=25

* sink gate filter
* about 0.3 us with the gates it feeds, always joined to the diode: it keeps the diode's noise out
* of the tail and the lifts over the pulse's band and has settled long before the first count; a
* gate held behind a cut bypass relaxed over milliseconds instead and moved the lifts with it
xfgr1 ib_fb fgr1 vss sky130_fd_pr__res_high_po_0p35 l=25
xfgr2 fgr1 fgr2 vss sky130_fd_pr__res_high_po_0p35 l=25
xfgr3 fgr2 fngate vss sky130_fd_pr__res_high_po_0p35 l=25

* filter timer
xtimer timer ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimercap timer vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtimeroff timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerlatch timer timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerinvp timerb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerinvn timerb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcutp cut timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcutn cut timerb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends shaper
