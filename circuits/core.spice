.subckt core vdd vss en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb ref_shp
xpre vdd vss en in pre ib_pre ib_cas ib_fb preamp
xshp vdd vss en pre shp ib_shp ib_fb ref_shp shaper
xinj vdd vss strobe vinj_lo vinj_hi in injector

.ends core
