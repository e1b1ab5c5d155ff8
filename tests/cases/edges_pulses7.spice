seven discriminator-like pulses for the edge count
* 1 ns edges, 20 ns high, 50 ns apart, written with wrdata to hit.txt
Vhit hit 0 pulse(0 1.2 20n 1n 1n 20n 50n 7)
Rload hit 0 10k
.control
tran 0.2n 400n
wrdata hit.txt v(hit)
.endc
.end
