thalpix testmode: 4 injections of 2400 e through the injector at 2 us, counted
.include fixture.spice
.include channel_top.spice

.include counter.spice

* inj is high for 0.3 us of every 2 us period, so the shaper peaks long before the falling
* edge takes the charge back, and the next injection finds amp recovered.
.param t_first=1u period=2u high=0.3u t_count=0.9u adaptive=0
Vinj inj_source 0 pulse(0 {vdd} {t_first} 1n 1n {high} {period} 4)
Rinj inj_source inj 1k

Vrst rst 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(sh) v(hit) v(fired) v(amp) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n 8.6u 0 2n

* injected pulses
meas tran rest find v(sh) at=0.9u
meas tran first_peak max v(sh) from=1u to=1.2u
let first_amplitude = first_peak - rest
let testmode_peak_dev_pct = 0
let k = 1
while k lt 4
  let t0 = 1u + k * 2u
  let t1 = t0 + 200n
  meas tran injected_peak max v(sh) from=$&t0 to=$&t1
  let deviation = 100 * abs(injected_peak - first_peak) / first_amplitude
  if deviation gt testmode_peak_dev_pct
    let testmode_peak_dev_pct = deviation
  end
  let k = k + 1
end
let injected_mv = 1000 * first_amplitude

* counter bits
* Only the times that measure/counter.py reads go to the file: 8 ns, before the counter's reset
* edge, and the end. A new plot holds them, so the file stays small.
set waveforms = $curplot
setplot new
compose time values 8n 8n
let time[1] = {$waveforms}.time[length({$waveforms}.time) - 1]
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let $bit = interpolate({$waveforms}.v($bit))
end
wrdata counter.txt count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
setplot $waveforms

print injected_mv testmode_peak_dev_pct
rusage totalcputime
.endc
