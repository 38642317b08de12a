.subckt comparator vdd vss en ready shp vth trim0 trim1 trim2 trim3 trim4 ib_cmp ib_dac hit

* enable
xenablep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenablen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkcmp ib_cmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkdac ib_dac enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkout second en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hit held low until ready, because the parked shaper output crosses the threshold on its way down
xholdout second ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode and tail, 1.5 uA
xdiode ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1 tail ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 12 um2 each, so the loads and the dac set most of the 2.3 mV offset sigma
xinputp mirror shp tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinputn first vth tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load
* long devices keep the load's share of the offset small
xloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloado first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim
xdac vdd vss trim0 trim1 trim2 trim3 trim4 ib_dac first mirror trim_dac

* second stage
* the load's aspect ratio on a small gate, so the first stage slews a light node
xamp second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink1 second ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 second ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 second ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
* long channels, because a minimum-length pfet leaks about 20 nA at ff_hot with hit low
xinverterp hit second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvertern hit second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
