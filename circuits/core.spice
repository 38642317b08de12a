.subckt core vdd vss en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb
xpre vdd vss en in pre ib_pre ib_cas ib_fb preamp
xshp vdd vss en pre shp ib_shp ib_fb shaper
xinj vdd vss strobe vinj_lo vinj_hi in injector
.ends core
