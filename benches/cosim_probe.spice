thalpix counter through d_cosim, 20 hit pulses
* Run from the project root after make cosim. Prints count, unknown_bits and cosim_alive.

.param vdd=1.2

* bench sources
Vhit hit 0 pulse(0 {vdd} 100n 1n 1n 50n 250n 20)
* rst_n starts high so that the counter holds X until the reset edge at 10 ns.
* That window tells a live co-simulation from a missing vvp, which ngspice only
* warns about and which leaves every output at a known 0.
Vrst rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 50n 0 51n {vdd})
Vclk clk 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
Vtest test_en 0 0
Vstart start 0 0

* analog to digital
* Both thresholds sit at vdd/2 because an adc_bridge with a band between them
* passes an unknown state, and the counter sees 0 to X and X to 1 as two rising edges.
Ain [hit rst_n clk test_en start] [hit_d rst_n_d clk_d test_en_d start_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* counter in Icarus
Alogic [hit_d rst_n_d clk_d test_en_d start_d]
+ [count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d inj_d busy_d]
+ thalpix_logic
.model thalpix_logic d_cosim simulation="ivlng" sim_args=["build/cosim/thalpix_cosim.vvp"]

* digital to analog
* An unknown bit comes out at vdd/2 so that unknown_bits can see it.
Aout [count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.tran 1n 5.2u

* co-simulation running
.meas tran early_bit0 find v(count0) at=8n
.meas tran cosim_alive param='nint(1 - abs(2*early_bit0/vdd - 1))'

* bits at the end of the run
.meas tran bit0 find v(count0) at=5.1u
.meas tran bit1 find v(count1) at=5.1u
.meas tran bit2 find v(count2) at=5.1u
.meas tran bit3 find v(count3) at=5.1u
.meas tran bit4 find v(count4) at=5.1u
.meas tran bit5 find v(count5) at=5.1u
.meas tran bit6 find v(count6) at=5.1u
.meas tran bit7 find v(count7) at=5.1u
.meas tran bit8 find v(count8) at=5.1u
.meas tran bit9 find v(count9) at=5.1u
.meas tran bit10 find v(count10) at=5.1u
.meas tran bit11 find v(count11) at=5.1u

.meas tran count param='nint((bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5 + 64*bit6 + 128*bit7
+ + 256*bit8 + 512*bit9 + 1024*bit10 + 2048*bit11) / vdd)'

* A known bit is at a rail and adds 0, an unknown one is at vdd/2 and adds 1.
.meas tran unknown_bits param='nint(12 - abs(2*bit0/vdd - 1) - abs(2*bit1/vdd - 1) - abs(2*bit2/vdd - 1)
+ - abs(2*bit3/vdd - 1) - abs(2*bit4/vdd - 1) - abs(2*bit5/vdd - 1) - abs(2*bit6/vdd - 1)
+ - abs(2*bit7/vdd - 1) - abs(2*bit8/vdd - 1) - abs(2*bit9/vdd - 1) - abs(2*bit10/vdd - 1)
+ - abs(2*bit11/vdd - 1))'

.end
