.subckt core vdd vss en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb
xpre vdd vss en in pre ib_pre ib_cas ib_fb fbgate release preamp
xshp vdd vss en in pre shp ib_shp ib_fb fbgate release shaper
xinj vdd vss strobe vinj_lo vinj_hi in injector

.ends core
