peaking and gain of the core alone with its own bias
.param cdet=80f ileak=0 qin=1f tq=1u
.csparam charge={qin} arrival={tq}
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/detector.spice

vdd vdd 0 {vdd}
ven ens 0 {vddd}
ren ens en 1k
xbias vdd 0 en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready bias
xcore vdd 0 en in shp strobe lo hi ib_pre ib_cas ib_shp ib_fb core
xdet in 0 detector

* tester levels and column loads
rstrobe strobe 0 1k
vlo lo 0 0.4
vhi hi 0 0.4
cref ref_shp 0 1.6p
cready ready 0 0.2p

* the comparator's input pair and its wire on shp
cshp shp 0 10f

* the comparator's and DAC's bias diodes, which terminate their lines
xcmpdiode ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacdiode ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=9.5 l=4 ad=2.755 as=2.755 pd=19.58 ps=19.58

.control
set num_threads=1
save v(shp)
tran 0.2n 1.6u
meas tran base find v(shp) at=0.99u
meas tran top max v(shp) from=1u to=1.6u
meas tran top_at max_at v(shp) from=1u to=1.6u
let gain_mv_fc = (top - base) * 1000 / (charge * 1e15)
let peaking_ns = (top_at - arrival) * 1e9

* a core that gives no pulse must not pass on the time of its noise maximum
if gain_mv_fc lt 20
  echo "no pulse at the core's output"
  let peaking_ns = 1000
end
echo "gain_mv_fc = $&gain_mv_fc"
echo "peaking_ns = $&peaking_ns"
.endc
.end
