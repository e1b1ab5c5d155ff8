* thalpix counter in Icarus through d_cosim, clocked by the fire latch output, with the sequencer idle

.include logic.spice

* rst_n starts high, so the counter holds X until the reset edge at 10 ns. A missing vvp
* only draws a warning and leaves every output at a known 0, which this window exposes.
* A bench that counts two trains apart clears the counter again at t_recount.
.param t_count=0.9u t_recount=1
Vrst_n rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 {t_count} 0 {t_count + 1n} {vdd}
+ {t_recount} {vdd} {t_recount + 1n} 0 {t_recount + 3n} 0 {t_recount + 4n} {vdd})
Vclk clk 0 0
Vtest_en test_en 0 0
Vstart start 0 0

