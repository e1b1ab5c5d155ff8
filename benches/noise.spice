thalpix noise: ENC from .noise at the shaper output over the charge gain
.include fixture.spice
.include channel_top.spice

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
save v(sh)
tran 0.2n 0.6u 0 1n
meas tran rest find v(sh) at=0.29u
meas tran peak max v(sh) from=0.3u to=0.5u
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
