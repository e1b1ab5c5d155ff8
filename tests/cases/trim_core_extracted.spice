* core in the flat form of an extraction, shortened to the fire latch
.subckt core in amp fb out fire fired rst dis_ctl dis inj vtest_hi vtest_lo vref vb_load vb_casp vb_casn
+ vb_fol vb_krum vb_dis vb_dly vb_pulse vdd vss
X1 xcontrol_lp1 fire vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X5 xcontrol_qn xcontrol_q vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X11 fired xcontrol_qn vdd vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u
X19 xcontrol_qb
+ xcontrol_q vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X25 xcontrol_qb fire vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
C1 xcontrol_q vss 0.41f
.ends core

.subckt shaper in out fb vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=1u
.ends shaper
