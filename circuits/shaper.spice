.subckt shaper vdd vss en pre shp ib_shp ib_fb fbgate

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
* twice the preamplifier's feedback, unit for unit, so it carries the same decaying current
* as the reset line and cancels the decay, distributed line included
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

* input pair
* a pair, because a single device turns the 16 mV that g swings at 4 fC into a 6 to 13 % gain
* error, while a pair's error is of third order; p-type lvt, because g sits where the
* preamplifier input puts pre, about 0.5 V under vdd, and only a pair at a fraction of that
* input's current density fits under it with its tail; l=1 against the difference of the two
* drain levels
xm11 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm15 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 shp g tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm23 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm24 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm25 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26 md ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a resistive tail: the sources sit a few nUt under vdd, and a channel in deep triode turns that
* drop into the pair's current; its gate is enb, so the pair is off in sleep
xrt tl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror, the output side one unit stronger, so the trim device always sources about 0.5 uA
xmd1 md md vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 md md vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 md md vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 md md vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the output side's gate is held behind a filter, so neither the diode side's noise nor the
* slow pole of its gate capacitance reaches shp; the output carries the pair's DC only
xmo1 shp mg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 shp mg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 shp mg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo4 shp mg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo5 shp mg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgr mg md md md sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgby mg cut md md sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgbyd mg timerb mg md sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgcap mg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sampled trim
* the copy carries no current only if g sits exactly at pre's level, and the pair's offset,
* the mirror's error and the bias differences would move g by millivolts that the copy and the
* feedback turn into about six times as much at shp; so while cut is low, g is tied to pre,
* ref takes pre's level, and the trim device closes a loop through the level shift onto its
* own gate, taking up whatever current the stage needs there; held on caps to vdd once cut
* rises, with leakage included in pre's level at that moment
* the trim device is a single preamplifier input unit, so its gate sits at pre's level too
xtrim shp tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgcap tg vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrefcap ref vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* each switch sits in a well tied to the node it samples, so no junction pulls the held node
* away from it and the awake operating point is the sampled one
xsg g cut pre pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsref ref cut pre pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstg tg cut shpx shpx sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummies driven from the opposite phase take back the charge each switch leaves on its node
xsrefd ref timerb ref pre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstgd tg timerb tg shpx sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load gate filter
xfgr fngate vss ib_fb ib_fb sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgby fngate cut ib_fb ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgbyd fngate timerb fngate ib_fb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfgcap fngate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* integrating load
* small: the drawn core's wiring on shp is about 70 fF of the load
xcl shp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* feedback
* three reset segments on the reset gate, so the decay follows Rf Cf over process and temperature
xc2 shp g sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf1 shpx fbgate f1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2 f1 fbgate g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shift
* the feedback returns at the level of g, about half a volt over shp: a follower drops shp by a
* threshold and a poly drop carrying about 2 uA lifts it back by about 1.1 V
* the lower bars to a copy of the level of g take two thirds of the swing, so the feedback
* (each bar drawn as four 25 um pieces in series)
* segments see a third of it and stay linear up to 4 fC
xfol1 vdd shp y vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol2 vdd shp y vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol3 vdd shp y vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfol4 vdd shp y vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xys1 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys2 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys3 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys4 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys5 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys6 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys7 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys8 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys9 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys10 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys11 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xys12 y fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* across the upper bars, so the divider passes shp's pulse at the same third as it does its
* level: without it the wiring on shpx, about 60 fF on the drawn core, holds the feedback back by
* about 40 ns and the pulse undershoots 8 to 10 % at 4 fC
xcc y shpx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xls1a shpx ls1q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls1b ls1q1 ls1q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls1c ls1q2 ls1q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls1d ls1q3 ls1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls2a ls1 ls2q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls2b ls2q1 ls2q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls2c ls2q2 ls2q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls2d ls2q3 ls2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls3a ls2 ls3q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls3b ls3q1 ls3q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls3c ls3q2 ls3q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls3d ls3q3 ls3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls4a ls3 ls4q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls4b ls4q1 ls4q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls4c ls4q2 ls4q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls4d ls4q3 ls4 vss sky130_fd_pr__res_high_po_0p35 l=25
xls5a ls4 ls5q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls5b ls5q1 ls5q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls5c ls5q2 ls5q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls5d ls5q3 ls5 vss sky130_fd_pr__res_high_po_0p35 l=25
xls6a ls5 ls6q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xls6b ls6q1 ls6q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xls6c ls6q2 ls6q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xls6d ls6q3 y vss sky130_fd_pr__res_high_po_0p35 l=25
xlb1a gcopy lb1q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb1b lb1q1 lb1q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb1c lb1q2 lb1q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb1d lb1q3 lb1 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb2a lb1 lb2q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb2b lb2q1 lb2q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb2c lb2q2 lb2q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb2d lb2q3 lb2 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb3a lb2 lb3q1 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb3b lb3q1 lb3q2 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb3c lb3q2 lb3q3 vss sky130_fd_pr__res_high_po_0p35 l=25
xlb3d lb3q3 shpx vss sky130_fd_pr__res_high_po_0p35 l=25
* the lift's sources see ib_shp's diode noise only through a filter, since their current
* reaches g through the feedback segments; the filter device's gate is on its source, so it is
* off and far above a gigaohm at every corner
xlsr lssgate ib_shp ib_shp ib_shp sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlsby lssgate cut ib_shp ib_shp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlsbyd lssgate timerb lssgate ib_shp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* large, since the filter's own noise reaches g through the lift's current and the feedback
xlscap lssgate vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xlss1 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss2 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss3 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss4 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss5 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss6 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlss7 shpx lssgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level of g
* the w/l of a single input unit at four times its length, so its spread moves shp little
xgcopy gcopy gcopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgs1 gcopy fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs2 gcopy fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs3 gcopy fngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
