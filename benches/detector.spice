.subckt detector in vss period=1
cdet in vss {cdet}
ileak vss in dc {ileak}

* shot noise of the leakage
* The resistor's own 4kT/R equals 2qI at its fixed temperature and is copied into
* the input, so the bench adds noise without loading the preamplifier.
rshot shot vss {2 * 1.380649e-23 * 300.15 / (1.602177e-19 * max(ileak, 1e-18))} temp=27
vshot shot vss 0
fshot vss in vshot 1

* charge pulse of holes, 5 ns long, repeated after period
iq vss in pulse(0 {qin / 5n} {tq} 0.5n 0.5n 4.5n {period})
.ends detector
