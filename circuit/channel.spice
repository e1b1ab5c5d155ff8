* thalpix channel: core, shaper, discriminator and trim DAC

.include core.spice
.include shaper.spice
.include disc.spice
.include trimdac.spice

.subckt channel in amp out sh hit fired dis_ctl rst inj vtest_hi vtest_lo vth vref vref_sh
+ code0 code1 code2 code3 code4 code5
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse
+ vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vdd vss

* The break points amp/fb and dis_ctl/dis are joined here.
Xcore in amp amp out hit fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd vss core
Xshaper out sh sh dis_ctl vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd vss shaper
Xdisc sh vth hit trim_p trim_n vb_disc vdd vss disc
Xtrim code0 code1 code2 code3 code4 code5 trim_p trim_n vb_trim vdd vss trimdac

.ends channel
