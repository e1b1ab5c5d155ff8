# thalpix_logic: sequencer on clk, counter on hit

create_clock -name clk -period 100 [get_ports clk]
create_clock -name hit -period 125 [get_ports hit]

# The counter counts fire latch edges and the sequencer runs on the tester's clock. No logic
# joins the two, and the counter's reset is released while no hits arrive.
set_clock_groups -asynchronous -group clk -group hit

set_clock_uncertainty 0.25 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# periphery
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay 20 -clock clk [get_ports {rst_n test_en start n_inj[*] period[*]}]
set_output_delay 20 -clock clk [get_ports {inj busy}]
set_output_delay 25 -clock hit [get_ports {count[*]}]
set_load 0.01 [all_outputs]
