thalpix mismatch: counted hits after a short sub-threshold flood, one mismatch sample
.include fixture.spice
.include channel_top.spice

.include counter.spice

* One isolated 2400 e pulse at 0.3 us sets the threshold at half its peak. Four pulses at 0.9 of
* that threshold follow, and the counted hits start while amp is still coming back from them.
.param q_hit=384a q_sub={0.9*192a} t_iso=0.3u t_sub=1u t_hits=2.5u spacing=250n hits=5 t_count=0.9u
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
Isub 0 in pulse(0 {q_sub/5n} {t_sub} 1n 1n 4n {spacing} 4)
Ihits 0 in pulse(0 {q_hit/5n} {t_hits} 1n 1n 4n {spacing} {hits})

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(in) v(amp) v(sh) v(hit) v(fired) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n 3.75u 0 2n

* rest levels and threshold
meas tran rest find v(sh) at=0.28u
meas tran amp_rest find v(amp) at=0.28u
meas tran iso_peak max v(sh) from=0.3u to=0.5u
let iso_amplitude = iso_peak - rest
meas tran vth_hits find v(vth) at=2.45u
let threshold_mv = 1000 * (vth_hits - rest)

* flood
meas tran amp_low min v(amp) from=1u to=2.5u
let amp_low_mv = 1000 * (amp_low - amp_rest)

* amp before each counted hit
* The first change is left out, because the first discharge moves amp from the Krummenacher's
* balance to the discharge pair's.
let start = 2.5u
let residue_mv = 0
let k = 0
while k lt 5
  let tb = start + k * 250n - 1n
  meas tran before find v(amp) at=$&tb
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

print iso_amplitude threshold_mv amp_low_mv residue_mv baseline_shift_mv
wrdata mismatch.txt v(amp) v(sh) v(vth) v(hit) v(fired)
rusage totalcputime
.endc
