thalpix pulse: charge gain, CSA step, discharge timing and 5 ke linearity
.include fixture.spice
.include channel_top.spice

* The first 2400 e pulse at 0.3 us meets no threshold and sets it. The second, at 3 us, is
* discharged as in operation. The third is 5 ke, at 5 us.
.param q_hit=384a q_large=801a t_iso=0.3u t_hit=3u t_large=5u
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
Ihit 0 in pulse(0 {q_hit/5n} {t_hit} 1n 1n 4n 1 1)
Ilarge 0 in pulse(0 {q_large/5n} {t_large} 1n 1n 4n 1 1)

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(amp) v(sh) v(hit) v(dis_ctl)
tran 0.2n 5.5u 0 1n

* gain at the peak of the discharged pulse
meas tran rest find v(sh) at=2.95u
meas tran peak max v(sh) from=3u to=3.2u
meas tran peak_time max_at v(sh) from=3u to=3.2u
let gain_uv_per_e = 1e6 * (peak - rest) / 2400
meas tran iso_peak max v(sh) from=0.3u to=0.5u
meas tran iso_rest find v(sh) at=0.29u
let peak_vs_isolated_pct = 100 * ((peak - rest) / (iso_peak - iso_rest) - 1)

* CSA step against Q/Cf (48 mV)
meas tran amp_rest find v(amp) at=2.95u
meas tran amp_low min v(amp) from=3u to=3.05u
let csa_step_ratio = (amp_rest - amp_low) / 48m

* discharge start after the shaper peak
meas tran fire_time when v(hit)=0.6 rise=1 from=3u
meas tran discharge_time when v(dis_ctl)=0.6 rise=1 from=3u
let fire_ns = 1e9 * (fire_time - 3u)
let peak_ns = 1e9 * (peak_time - 3u)
let discharge_margin_ns = 1e9 * (discharge_time - peak_time)

* 5 ke against twice the 2400 e peak, scaled to 5 ke
meas tran large_rest find v(sh) at=4.95u
meas tran large_peak max v(sh) from=5u to=5.2u
let large_mv = 1000 * (large_peak - large_rest)
let twice_mv = 2000 * (peak - rest)
let linearity_err_pct = 100 * ((large_peak - large_rest) / ((peak - rest) * 801 / 384) - 1)

print gain_uv_per_e peak_vs_isolated_pct csa_step_ratio fire_ns peak_ns discharge_margin_ns large_mv twice_mv linearity_err_pct
rusage totalcputime
.endc
