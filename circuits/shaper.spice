.subckt shaper vdd vss en pre shp ib_shp ib_fb ref_shp

* enable and sleep parking
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkp ib_shp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkn ib_fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shp and g are parked high, because a wake-up from below drives fg up through the coupling
* capacitor and nearly shuts the feedback device, while one from above drives it harder on
* shp stays parked until the load line has come down, because a stage that runs before its
* load pulls shp low first and then throws it far above its level, and fg, dragged both ways
* through the coupling capacitor, was still 13 mV off when the first pulse came at ss_cold
xparks shp loadon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load-on detector
* a starved switch on the load line, as in the filter timer, with only its own wiring to charge,
* latched once it trips; no current flows once it has
xgosrc gosrc ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgo loadon loadline gosrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgooff loadon enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgolatch loadon loadonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgoinvp loadonb loadon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgoinvn loadonb loadon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkf fg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias diodes
* ib_shp only runs the filter timer
xdshp1 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdshp2 ib_shp ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb ib_fb ib_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate
* one fifth of the load unit's w/l, so the load keeps about 0.2 V
xbc bc bc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcn bc fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbc bc vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input stage copy at two fifths of the load current
* one long device with the w/l of four input units, because its area sets the baseline spread
xm1c loadline ref_shp sc vss sky130_fd_pr__nfet_01v8 w=8 l=2.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdega1 sc en dega1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdega2 dega1 en dega2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdega3 dega2 en dega3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdega4 dega3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdegb1 sc en degb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdegb2 degb1 en degb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdegb3 degb2 en degb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdegb4 degb3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlinec loadline bc linemid vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=4.18 ps=4.18
xlined1 linemid loadline vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlined2 linemid loadline vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlined3 linemid loadline vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlined4 linemid loadline vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlinepark loadline en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load gate filter
* the load multiplies the line noise by 2.5 into shp, so its gate is held on its own capacitance
* behind a subthreshold device of about 1 GOhm, tens of MOhm at ff_hot
* every filter device sits in the well of its own line, so the held node sees no junction leakage
* and the operating point keeps it exactly on the line
xlgr loadgate vss loadline loadline sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlgby loadgate cut loadline loadline sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* its dummy, the same device with source and drain on the held gate and driven from the opposite
* phase, takes back the charge that the bypass leaves on the gate when it is cut
xlgbyd loadgate timerb loadgate loadline sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* halves what the load drains couple onto the held gate
xlgcap loadgate vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* feedback replica sink filter
xfgr fngate vss ib_fb ib_fb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgby fngate cut ib_fb ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgbyd fngate timerb fngate ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the sink gates alone are about 100 fF, too little against the charge of the cut
xfgcap fngate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* filter timer
* the bypasses are cut once the load has left triode and the line has settled, because the drains
* couple strongly onto the held gate while they settle
* the bypass gates switch hard through two inverters, so the bypass stays strong until the cut
* the ramp starts only once the load line has come down, because its slew from the park does
* not follow the passives that set the ramp, and with fast passives on slow devices the cut
* came while the line was still 17 mV above its level
xtimer timersrc ib_shp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, because the load devices run near threshold and the switch sees only the load's gate drive
xtimergo timer loadline timersrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimercap timer vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtimeroff timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* once the ramp trips it is latched to vdd, because a ramp still climbing after the cut
* couples into the held load gate through the wiring and moved it 6 mV on the extracted core
xtimerlatch timer timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerinvp timerb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerinvn timerb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcutp cut timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcutn cut timerb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* three units of C2, so the shaper's gain is a ratio of equal units
xc1a pre g sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xc1b pre g sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xc1c pre g sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* narrow units, so the feedback replica can copy the shp level with two of them
xm1u1 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u2 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u3 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u4 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u5 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u6 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u7 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u8 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u9 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1u10 shp g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the degeneration is a triode nfet rather than poly, so the integrator does not follow the poly
* corner that sets R2, and its gate on en cuts the parked stage in sleep
xdeg s en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback
xc2 shp g sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xf g fg shp shp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fg follows part of the shp swing through this capacitor, so the feedback resistance
* stays nearly constant up to 4 fC instead of falling as the fixed-gate channel opens
* sized against the drawn core's wiring on fg, which holds it back
xcc shp fg sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* feedback gate replica
* the replica source copies the shp level through two input units on the shared source node
xrp1 rep loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 rep loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1r1 rep rep s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1r2 rep rep s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same unit as the feedback device, because the lvt threshold moves with width
xfr1 fg fg rep rep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfr2 fg fg rep rep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfr3 fg fg rep rep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfr4 fg fg rep rep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 20 nA, one sixteenth of the ib_fb diode
xfrn1 fg fngate fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfrn2 fn fngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating load
* gate capacitors rather than mim, because the mim corner runs with the slow transistors and
* stretched the peaking spread past the window once the wire loads were in
* the nfet and lvt pfet stay inverted over the whole swing of shp
xcln vss shp vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 ad=0.16 as=0.16 pd=1.68 ps=1.68
xclp vdd shp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=4 ad=0.16 as=0.16 pd=1.68 ps=1.68

.ends shaper
