* thalpix channel at the deck's top level
* The same instances as circuit/channel.spice, placed flat so that a probe such as
* v(xcore.xcontrol.q) also reaches the extracted core, whose inner nets are flat.
* tests/test_channel_top.py keeps the two netlists equal.

Xcore in amp amp out hit fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Xshaper out sh sh dis_ctl vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper
Xdisc sh vth hit trim_p trim_n vb_disc vdd 0 disc
Xtrim code0 code1 code2 code3 code4 code5 trim_p trim_n vb_trim vdd 0 trimdac
