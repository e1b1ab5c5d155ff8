thalpix train: 20 pulses of 2400 e at 250 ns after 20 pulses just under threshold
.include fixture.spice
.include channel_top.spice

.include counter.spice

* One isolated 2400 e pulse at 0.3 us sets the threshold at half its peak. Then come 20
* pulses at 0.9 of that threshold (1080 e) and, once the Krummenacher has brought amp back
* from that flood (about 2.5 us to 1 %), the counted train.
.param q_hit=384a q_sub={0.9*192a} t_iso=0.3u t_sub=1u t_train=9u spacing=250n t_count=0.9u
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
Isub 0 in pulse(0 {q_sub/5n} {t_sub} 1n 1n 4n {spacing} 20)
Itrain 0 in pulse(0 {q_hit/5n} {t_train} 1n 1n 4n {spacing} 20)

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(in) v(amp) v(sh) v(hit) v(fired) v(dis_ctl) v(vth) v(base) v(peak) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n 14u 0 2n

* isolated pulse
meas tran rest find v(sh) at=0.28u
meas tran amp_rest find v(amp) at=0.28u
meas tran iso_peak max v(sh) from=0.3u to=0.5u
let iso_amplitude = iso_peak - rest
meas tran vth_train find v(vth) at=8.9u
let threshold_mv = 1000 * (vth_train - rest)

* sub-threshold pulses
meas tran amp_low min v(amp) from=1u to=6u
let amp_low_mv = 1000 * (amp_low - amp_rest)

* counted train
* After the first discharge amp rests at the discharge pair's balance, which differs from the
* Krummenacher's by the two pairs' offsets. baseline_shift_mv is that difference, and residue_mv
* is the largest change of amp's level before a hit from one hit to the next.
let start = 9u
let peak_dev_pct = 0
let residue_mv = 0
let k = 0
while k lt 20
  let t0 = start + k * 250n
  let t1 = t0 + 200n
  let tb = t0 - 1n
  meas tran train_peak max v(sh) from=$&t0 to=$&t1
  meas tran before find v(amp) at=$&tb
  let deviation = 100 * abs(train_peak - rest - iso_amplitude) / iso_amplitude
  if deviation gt peak_dev_pct
    let peak_dev_pct = deviation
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

print peak_dev_pct iso_amplitude threshold_mv residue_mv baseline_shift_mv amp_low_mv
wrdata hit.txt v(hit)

* waveforms for the plot
let supply = v(vdd)[length(v(vdd)) - 1]
let counter = (v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3) + 16*v(count4) + 32*v(count5) + 64*v(count6)
+ + 128*v(count7) + 256*v(count8) + 512*v(count9) + 1024*v(count10) + 2048*v(count11)) / supply
wrdata train.txt v(sh) v(hit) v(fired) counter
rusage totalcputime
.endc
