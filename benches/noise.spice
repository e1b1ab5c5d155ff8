thalpix noise: ENC from .noise at the shaper output over the charge gain
.include fixture.spice

* The channel as in channel_top.spice, but with the shaper's reset tied open. On dis_ctl it closed
* a loop from the fire latch through the shaper back to the latch, and ngspice then found no
* operating point for .noise at any corner. At idle dis_ctl is low, so the switch is open either way.
Xcore in amp amp out hit fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Xshaper out sh sh 0 vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper
Xdisc sh vth hit trim_p trim_n vb_disc vdd 0 disc
Xtrim code0 code1 code2 code3 code4 code5 trim_p trim_n vb_trim vdd 0 trimdac

* The pulse sets the charge gain. It fires the discriminator, and the discharge comes after the
* peak. The threshold stays 72 mV above the rest level, so the operating point has hit low.
.param q_hit=384a t_hit=0.3u adaptive=0
Ihit 0 in pulse(0 {q_hit/5n} {t_hit} 1n 1n 4n 1 1) ac 1

Vrst rst 0 0
Vinj inj 0 0

* The latch is bistable, so every operating point, .noise as well as the transient, starts it
* cleared, and amp starts at the Krummenacher's balance.
.nodeset v(xcore.xcontrol.q)=0 v(amp)={vref_level}

.control
save v(sh) v(dis_ctl)
tran 0.2n 0.6u 0 1n
meas tran rest find v(sh) at=0.29u
* With the reset open, sh swings above its peak once the discharge pulls amp back, so the peak is
* taken before the discharge starts, as in the pulse bench, where the discharge starts after the peak.
meas tran discharge_time when v(dis_ctl)=0.6 rise=1 from=0.3u
meas tran peak max v(sh) from=0.3u to=$&discharge_time
let gain_uv_per_e = 1e6 * (peak - rest) / 2400
let gain_v_per_e = (peak - rest) / 2400

* white and 1/f noise of every device, integrated from 1 kHz to 1 GHz
save all
noise v(sh) Ihit dec 20 1k 1g 1
setplot noise2
let noise_mv = 1000 * onoise_total
let enc_e = onoise_total / tran1.gain_v_per_e
let gain_uv_per_e = 1e6 * tran1.gain_v_per_e
print gain_uv_per_e noise_mv enc_e
print all > noise_devices.txt
rusage totalcputime
.endc
