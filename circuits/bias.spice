.subckt bias vdd vss en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready

* enable
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the kick senses vcasn, so it is emptied in sleep, or a short sleep leaves it high and the
* core wakes with no kick
xmoffc vcasn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier core
* 0.26 uA at tt with a 4:1 pair in weak inversion and about 200 kOhm of poly
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2a vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 rs r1 vss sky130_fd_pr__res_high_po w=0.35 l=51
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=51
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=51
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=51

* start-up
* the pull-up diode is low-threshold so the kick still opens the injector at 1.7 V and 0 C.
* once the core runs, vcasn near 0.9 V holds the device below it in weak inversion (about 16 nA at ff_hot)
xmsu1 stu stu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 kick vcasn stu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd kick vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi1 vbp kick sti vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi2 sti en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gates
* long diodes put about 0.25 V across each mirror device under its cascode
xmcpd vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcpn vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnp vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcnd1 vcasn vcasn cnmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnd2 cnmid vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ib_pre, four units
xmpre1 pre_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpre2 pre_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpre3 pre_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpre4 pre_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmprec ib_pre vcasp pre_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ib_fb
xmfb1 fb_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfb2 fb_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfbc ib_fb vcasp fb_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_cmp
xmcmp1 cmp_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcmp2 cmp_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcmpc ib_cmp vcasp cmp_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_dac
xmdac1 dac_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdac2 dac_m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdacc ib_dac vcasp dac_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_cas
xmcas1 cas_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcas2 cas_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcasc ib_cas vcasn cas_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_shp
xmshp1 shp_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshp2 shp_m vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshpc ib_shp vcasn shp_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wake bias
* the wake timer and the buffer boost run from a gate line of their own, because their sources
* enter triode as they finish and the gate charge they give up would shift vbp by millivolts
xwakesink vbw vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwakediode vbw vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wake timer
* ready rises once the channel's baseline has settled after en
xrdysrc wake vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdycap wake vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xrdyoff wake enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdyinvp wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdyinvn wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdyp ready wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn ready wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shaper baseline reference
* the load current is set by a scaled copy of the input stage held at this divider level,
* so the baseline follows a poly ratio and not the bias current or its mirrors
* the divider is cut at its top in sleep, where it would draw 380 nA
xrefon divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdt1 divtop rt1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt16 rt15 rt16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdt17 rt16 divider vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb1 divider rb1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdb11 rb10 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* baseline reference buffer
* the column's gates load ref_shp with 1.6 pF or more, which the divider alone settles in 11 us,
* so a follower drives the line, with its tail boosted nine times until about ready
* the boost switch sits on the slow wake ramp and turns off after the core has held its mirror
* gates, because the step of the tail couples through the pair into the divider tap
xbuftail buftail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost1 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost2 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost3 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost4 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost5 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost6 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost7 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboost8 bufboost vbw vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufboostsw buftail wake bufboost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufinp bufmirror divider buftail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufinn ref_shp ref_shp buftail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufloadd bufmirror bufmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufloado ref_shp bufmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufpark ref_shp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
