* a train without its window
Iarrival1 0 in pulse(0 {q_hit/5n} 1100.000n 1n 1n 4n 1 1)
Iarrival2 0 in pulse(0 {q_hit/5n} 1300.000n 1n 1n 4n 1 1)
