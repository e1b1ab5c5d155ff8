* thalpix core: CSA, feedback, discharge control and injector

.include csa.spice
.include feedback.spice
.include dischargectl.spice
.include injector.spice

.subckt core in amp fb out fire fired rst dis_ctl dis inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd vss

Xcsa in amp out vb_load vb_casp vb_casn vb_fol vdd vss csa
Xfeedback in fb rst dis vref vb_krum vb_dis vdd vss feedback
Xcontrol fire fired rst dis_ctl vb_dly vb_pulse vdd vss dischargectl
Xinjector inj vtest_hi vtest_lo in vdd vss injector

.ends core
