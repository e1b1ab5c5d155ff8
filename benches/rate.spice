thalpix rate: 40 Poisson arrivals of 2400 e at 4 Mcps, counted
.include fixture.spice
.include channel_top.spice

.include counter.spice

* One isolated 2400 e pulse at 0.3 us sets the threshold at half its peak. The counter is
* cleared at t_count, and the arrivals (made by benches/arrivals.py) come between t_train and
* t_end, one source each, so that pulses closer than their width add up.
.param q_hit=384a t_iso=0.3u t_count=0.9u
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
.include rate_arrivals.spice

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

* The last hit's discharge is over well within 0.3 us.
.csparam t_stop={t_end + 0.3u}

* Between hits the run takes steps of up to 4 ns, not the 2 ns of the other benches. The fired
* edges then move by 0.3 ns at most and the run takes a quarter less CPU time, which keeps ff_hot
* under 3 minutes. benches/arrivals.py --max-step-ns sets another step in a copy of this deck,
* which make rate uses for a run of the count-rate record that stops with a time step too small.
.csparam max_step=4e-09
.control
save v(sh) v(hit) v(fired) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n $&t_stop 0 $&max_step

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

wrdata fired.txt v(fired)
rusage totalcputime
.endc
