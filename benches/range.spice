thalpix range: 2400 e and 10 ke hits at 250 ns with the threshold 500 e above rest
.include fixture.spice
.include channel_top.spice

.include counter.spice

* One isolated 2400 e pulse at 0.3 us gives the gain, and the threshold then sits 500 e above
* the rest level. Five 2400 e hits follow, the counter is cleared, and five 10 ke hits follow.
* On a loaded machine ten of each took 144 to 151 CPU-seconds a corner with steps of up to 2 ns,
* and six took up to 121 s at ff_hot, where each 10 ke hit fires twice, with steps of up to 3 ns,
* which moved sh's largest excursion by 2 % and no count.
.param q_low=384a q_large=1602a t_iso=0.3u t_low=0.7u t_large=2u spacing=250n hits=5
.param vth_fraction={500/2400} t_count=0.65u t_recount={t_large - 50n}
Iiso 0 in pulse(0 {q_low/5n} {t_iso} 1n 1n 4n 1 1)
Ilow 0 in pulse(0 {q_low/5n} {t_low} 1n 1n 4n {spacing} {hits})
Ilarge 0 in pulse(0 {q_large/5n} {t_large} 1n 1n 4n {spacing} {hits})

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(amp) v(sh) v(hit) v(fired) v(dis_ctl) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n 3.25u 0 3n

* gain and threshold
meas tran rest find v(sh) at=0.28u
meas tran iso_peak max v(sh) from=0.3u to=0.5u
let volts_per_e = (iso_peak - rest) / 2400
meas tran vth_low find v(vth) at=0.68u
let threshold_e = (vth_low - rest) / volts_per_e

* sh after each discharge
* The window runs from dis_ctl's first fall after the hit to 1 ns before the next hit.
let half = v(vdd)[0] / 2
let after_discharge_e = 0
let undershoot_e = 0
let large_peak_e = 0
let k = 0
while k lt 10
  let t0 = 0.7u + k * 250n
  if k ge 5
    let t0 = 2u + (k - 5) * 250n
  end
  let t1 = t0 + 249n
  meas tran t_end when v(dis_ctl)=$&half fall=1 from=$&t0
  meas tran high max v(sh) from=$&t_end to=$&t1
  meas tran low min v(sh) from=$&t_end to=$&t1
  meas tran peak max v(sh) from=$&t0 to=$&t_end
  let above = (high - rest) / volts_per_e
  let below = (rest - low) / volts_per_e
  if above gt after_discharge_e
    let after_discharge_e = above
  end
  if below gt undershoot_e
    let undershoot_e = below
  end
  if k ge 5
    let height = (peak - rest) / volts_per_e
    if height gt large_peak_e
      let large_peak_e = height
    end
  end
  let k = k + 1
end

* counter bits
* The low train's count is read 10 ns before the counter is cleared again, the large train's at
* the end.
set waveforms = $curplot
setplot new
compose time values 8n 8n
let time[1] = {$waveforms}.time[length({$waveforms}.time) - 1]
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let $bit = interpolate({$waveforms}.v($bit))
end
wrdata counter_large.txt count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
let time[1] = 1.94u
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let $bit = interpolate({$waveforms}.v($bit))
end
wrdata counter_low.txt count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
setplot $waveforms

print threshold_e after_discharge_e undershoot_e large_peak_e
wrdata range.txt v(amp) v(sh) v(vth) v(fired) v(dis_ctl)
rusage totalcputime
.endc
