thalpix power: start-up from a supply ramp with rst held, then idle power
.include fixture.spice
.include channel_top.spice

* The supplies ramp in 1 us and rst is held 2 us longer. The threshold tracks the shaper
* 72 mV above it for the whole run, so nothing fires.
.param ramp=1 t_ramp=1u t_rst=3u t_base=1 adaptive=0 t_end=30u
Vrst rst 0 pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst + 1n} 0)
Vinj inj 0 0

.control
save v(amp) v(sh) v(dis_ctl) v(vdd) i(vdd)
tran 2n 30u 0 20n uic

* settled levels and idle current over the last 2 us
meas tran amp_final avg v(amp) from=28u to=30u
meas tran sh_final avg v(sh) from=28u to=30u
meas tran supply avg v(vdd) from=28u to=30u
meas tran idle_current avg i(vdd) from=28u to=30u
let power_uw = -1e6 * idle_current * supply

* start-up: the last time amp or the shaper is 5 mV off its settled level
let amp_error = abs(v(amp) - amp_final)
let sh_error = abs(v(sh) - sh_final)
meas tran amp_settled when amp_error=5m fall=last
meas tran sh_settled when sh_error=5m fall=last
let startup_us = 1e6 * amp_settled
if sh_settled gt amp_settled
  let startup_us = 1e6 * sh_settled
end
meas tran dis_end find v(dis_ctl) at=30u
let discharge_idle = dis_end lt 0.1 * supply

print power_uw startup_us discharge_idle amp_final sh_final
rusage totalcputime
.endc
