* thalpix test fixture: supplies, bias periphery, levels, sensor and threshold

.include ../circuit/core.spice
.include ../circuit/shaper.spice
.include ../circuit/disc.spice
.include ../circuit/trimdac.spice
.include periphery.spice

* supplies, flat unless ramp = 1
* The periphery has its own supply, so Vdd carries the channel's current alone.
.param ramp=0 t_ramp=1u
Vdd vdd 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
Vddp vddp 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
Xbias vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse
+ vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp 0 periphery

* reference and test levels, through 1 kOhm with decoupling
.param vref_level=0.6 vref_sh_level=0.5 vtest_lo_level=0.5 vtest_step=0.08
Vref vref_source 0 {vref_level}
Rref vref_source vref 1k
Cref vref 0 10p
Vref_sh vref_sh_source 0 {vref_sh_level}
Rref_sh vref_sh_source vref_sh 1k
Cref_sh vref_sh 0 10p
Vtest_lo vtest_lo_source 0 {vtest_lo_level}
Rtest_lo vtest_lo_source vtest_lo 1k
Ctest_lo vtest_lo 0 10p
Vtest_hi vtest_hi_source 0 {vtest_lo_level + vtest_step}
Rtest_hi vtest_hi_source vtest_hi 1k
Ctest_hi vtest_hi 0 10p

* trim code 32, static levels
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}

* sensor
Csensor in 0 100f

* The shaper's resistors are the kit's R3 model, which goes to NaN when Newton swings their
* ends far apart, and then no operating point is found. Their DC point is known exactly, with
* sum and every tap of Rf2 at vref_sh, so Newton starts there.
.nodeset v(sh)={vref_sh_level} v(xshaper.sum)={vref_sh_level} v(xshaper.rf1)={vref_sh_level}
+ v(xshaper.rf2)={vref_sh_level} v(xshaper.rf3)={vref_sh_level}

* threshold
* The bench holds the shaper's rest level until t_base and, with adaptive = 1, the peak of an
* isolated pulse until t_set. From t_set the threshold sits at vth_fraction of that pulse above
* the rest level, and before it (or with adaptive = 0) at vth_above.
.param t_base=0.25u t_set=0.6u vth_above=0.072 adaptive=1 vth_fraction=0.5
Bbase 0 base I='time <= t_base ? 10m*(v(sh)-v(base)) : 0'
Cbase base 0 1p
Bpeak 0 peak I='time <= t_base || (time < t_set && v(sh) > v(peak)) ? 10m*(v(sh)-v(peak)) : 0'
Cpeak peak 0 1p
Bvth vth_source 0 V='time < t_set || adaptive == 0 ? v(base) + vth_above : v(base) + vth_fraction*(v(peak) - v(base))'
Rvth vth_source vth 1k
Cvth vth 0 10p
