* thalpix bias periphery, bench side: one column's reference devices

.include periphery_core.spice
.include periphery_shaper.spice

.subckt periphery vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse
+ vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss
Xcore vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vddp vss periphery_core
Xshaper vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss periphery_shaper
.ends periphery
