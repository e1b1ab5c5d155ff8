* a train with a delay in no SPICE unit
.param t_train=1000.000n t_end=2000.000n
Iarrival1 0 in pulse(0 {q_hit/5n} 1100.000x 1n 1n 4n 1 1)
