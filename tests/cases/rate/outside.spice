* a train with an arrival after its window
.param t_train=1000.000n t_end=2000.000n
Iarrival1 0 in pulse(0 {q_hit/5n} 1100.000n 1n 1n 4n 1 1)
Iarrival2 0 in pulse(0 {q_hit/5n} 2100.000n 1n 1n 4n 1 1)
