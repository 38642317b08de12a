.subckt channel vdd vss en in vth trim0 trim1 trim2 trim3 trim4 strobe vinj_lo vinj_hi hit
xbias vdd vss en ib_pre ib_cas ib_shp ib_cmp ib_dac ib_fb ref_shp ready bias
xcore vdd vss en in shp strobe vinj_lo vinj_hi ib_pre ib_cas ib_shp ib_fb core
xcmp vdd vss en ready shp vth trim0 trim1 trim2 trim3 trim4 ib_cmp ib_dac hit comparator

* estimated wire load, bias lines and shaper output across the pixel
cw_pre ib_pre vss 3f
cw_cas ib_cas vss 3f
cw_shpb ib_shp vss 3f
cw_fb ib_fb vss 3f
cw_cmp ib_cmp vss 3f
cw_dac ib_dac vss 3f
cw_shp shp vss 5f

* column lines
* ref_shp and ready run the column's 64 channels from one bias, so they carry its load here
cw_ref ref_shp vss 1.6p
cw_ready ready vss 0.2p
.ends channel
