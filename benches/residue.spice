thalpix residue: change of amp's level before a hit from one discharged hit to the next
.include fixture.spice

* core alone, loaded by the shaper, with fire from the bench
Xcore in amp amp out fire fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Xshaper out sh sh dis_ctl vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper

* Four 2400 e hits at 250 ns. Fire rises 28 ns after each hit and stays high 30 ns, about as
* the discriminator fires at tt with its threshold at half the peak.
.param q_hit=384a t_first=0.2u spacing=250n hits=4 fire_delay=28n fire_width=30n
Ihit 0 in pulse(0 {q_hit/5n} {t_first} 1n 1n 4n {spacing} {hits})
Vfire fire_source 0 pulse(0 {vdd} {t_first + fire_delay} 1n 1n {fire_width} {spacing} {hits})
Rfire fire_source fire 1k
Cfire fire 0 5f

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(amp) v(fire) v(fired) v(dis_ctl)
tran 0.2n 1.2u 0 1n

* amp 1 ns before each hit, and once more where a fifth hit would come
* The first change is left out, because the first discharge moves amp from the Krummenacher's
* balance to the discharge pair's.
let start = 0.2u
let residue_mv = 0
let k = 0
while k le 4
  let tb = start + k * 250n - 1n
  meas tran before find v(amp) at=$&tb
  if k eq 0
    let amp_rest = before
  end
  if k gt 1
    let residue = 1000 * abs(before - previous)
    if residue gt residue_mv
      let residue_mv = residue
    end
  end
  let previous = before
  let k = k + 1
end
let baseline_shift_mv = 1000 * (before - amp_rest)

print residue_mv baseline_shift_mv
rusage totalcputime
.endc
