* thalpix logic in Icarus through d_cosim: the counter, clocked by the fire latch output, and the test sequencer

* Both adc_bridge thresholds sit at vdd/2, because a band between them passes an unknown
* state and the counter would see 0 to X and X to 1 as two rising edges.
Acounter_in [fired rst_n clk test_en start] [fired_d rst_n_d clk_d test_en_d start_d] counter_adc
.model counter_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
Acounter [fired_d rst_n_d clk_d test_en_d start_d]
+ [count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d inj_d busy_d]
+ thalpix_logic
.model thalpix_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/thalpix_cosim.vvp"]

* An unknown bit comes out at vdd/2, so the bench can tell it from a 0.
Acounter_out [count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] counter_dac
.model counter_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
