.subckt shaper vdd vss en pre shp ib_shp ib_fb

* enable and sleep parking
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkp ib_shp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkn ib_fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shp and g are parked high, because a wake-up from below drives fg up through the coupling
* capacitor and nearly shuts the feedback device, while one from above drives it harder on
xparks shp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkf fg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias diodes
xdshp1 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdshp2 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb ib_fb ib_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate
* one fifth of the load unit's w/l, so the load keeps about 0.2 V
xbc bc bc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcn bc fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbc bc vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* load gate filter
* the load multiplies ib_shp noise by five into shp, so its gate is held on its own capacitance
* behind a subthreshold device of about 1 GOhm, tens of MOhm at ff_hot
* every filter device sits in the well of its own line, so the held node sees no junction leakage
* and the operating point keeps it exactly on the line
xlgr loadgate vss ib_shp ib_shp sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlgby loadgate timer ib_shp ib_shp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* halves what the load drains couple onto the held gate
xlgcap loadgate vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* feedback replica sink filter
xfgr fngate vss ib_fb ib_fb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgby fngate timer ib_fb ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filter timer
* the bypasses open near 1.4 us after en, once the load has left triode, because its drains
* couple strongly onto the held gate while they settle
xtimer timer ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimercap timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtimeroff timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascoded load
xl1 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl8 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl9 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl10 ld loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc shp bc ld vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage
xc1 pre g sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
* narrow units, so the replica below can copy the shp level with one of them
xm1 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=10
* the degeneration is a triode nfet rather than poly, so the integrator does not follow the poly
* corner that sets R2, and its gate on en cuts the parked stage in sleep
xdeg s en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback
xc2 shp g sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xf g fg shp shp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fg follows about half of the shp swing through this capacitor, so the feedback resistance
* stays nearly constant up to 4 fC instead of falling as the fixed-gate channel opens
xcc shp fg sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* feedback gate replica
* the replica source copies the shp level through one input unit on the shared source node
xrp rep loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1r rep rep s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same unit as the feedback device, because the lvt threshold moves with width
xfr fg fg rep rep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
* about 20 nA, one sixteenth of the ib_fb diode
xfrn1 fg fngate fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfrn2 fn fngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating load
xcl shp vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
.ends shaper
