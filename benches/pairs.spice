thalpix pairs: two 2400 e hits at spacings from 40 to 250 ns
.include fixture.spice
.include channel_top.spice

* One isolated 2400 e pulse at 0.3 us sets the threshold at half its peak. Each pair then
* starts 0.8 us after the last one's second hit, by which time the channel is back at rest.
* measure/pairs.py reads the pairs from the Ipair lines below.
.param q_hit=384a t_iso=0.3u
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
Ipair040 0 in pulse(0 {q_hit/5n} 1u 1n 1n 4n 40n 2)
Ipair050 0 in pulse(0 {q_hit/5n} 1.84u 1n 1n 4n 50n 2)
Ipair060 0 in pulse(0 {q_hit/5n} 2.69u 1n 1n 4n 60n 2)
Ipair080 0 in pulse(0 {q_hit/5n} 3.55u 1n 1n 4n 80n 2)
Ipair100 0 in pulse(0 {q_hit/5n} 4.43u 1n 1n 4n 100n 2)
Ipair125 0 in pulse(0 {q_hit/5n} 5.33u 1n 1n 4n 125n 2)
Ipair150 0 in pulse(0 {q_hit/5n} 6.255u 1n 1n 4n 150n 2)
Ipair200 0 in pulse(0 {q_hit/5n} 7.205u 1n 1n 4n 200n 2)
Ipair250 0 in pulse(0 {q_hit/5n} 8.205u 1n 1n 4n 250n 2)

Vrst rst 0 0
Vinj inj 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

* With 2 ns steps the ss_cold run stopped at 1.86 us with a time step too small, after the
* kit's R3 resistors in the shaper had warned of terminal voltages beyond their vmax.
.control
save v(sh) v(fired) v(amp)
tran 0.5n 9.3u 0 1n
wrdata pairs.txt v(sh) v(fired) v(amp)
rusage totalcputime
.endc
