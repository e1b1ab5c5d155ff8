thalpix chatter: a fire input that rises, falls and rises again gives one fired edge
.include fixture.spice

* core alone, loaded by the shaper, with fire from the bench
Xcore in amp amp out fire fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Xshaper out sh sh dis_ctl vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper

* A 2400 e hit at 0.2 us, and fire as near threshold with noise: high 3 ns, low 2 ns, high 15 ns.
.param q_hit=384a t_hit=0.2u
Ihit 0 in pulse(0 {q_hit/5n} {t_hit} 1n 1n 4n 1 1)
Vfire fire_source 0 pwl(0 0 {t_hit + 13n} 0 {t_hit + 14n} {vdd} {t_hit + 16n} {vdd} {t_hit + 17n} 0
+ {t_hit + 18n} 0 {t_hit + 19n} {vdd} {t_hit + 33n} {vdd} {t_hit + 34n} 0)
Rfire fire_source fire 1k
Cfire fire 0 5f

Vrst rst 0 0
Vinj inj 0 0

.ic v(xcore.xcontrol.q)=0

.control
save v(fire) v(fired) v(amp) v(dis_ctl)
tran 0.1n 0.5u 0 0.5n
meas tran amp_rest find v(amp) at=0.19u
meas tran amp_after find v(amp) at=0.45u
let residue_mv = 1000 * (amp_after - amp_rest)
print residue_mv
wrdata fire.txt v(fire)
wrdata fired.txt v(fired)
rusage totalcputime
.endc
