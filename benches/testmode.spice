thalpix testmode: 4 injections of 2400 e from the test sequencer at 2 us, counted
.include fixture.spice
.include channel_top.spice

.include logic.spice

* The sequencer in the co-simulation fires 4 injections 20 clk cycles (2 us) apart. Every control
* edge falls halfway between two rising clk edges, so start is sampled high at t_first alone and
* the first injection rises just after it. rst_n starts high for the cosim_alive window.
.param tclk=100n t_first=1u t_count={t_first - 1.5*tclk} adaptive=0
Vclk clk 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Vrst_n rst_n 0 pwl(0 {vdd} 10n {vdd} 11n 0 {t_count} 0 {t_count + 1n} {vdd})
Vtest_en test_en 0 pwl(0 0 {t_count} 0 {t_count + 1n} {vdd})
Vstart start 0 pwl(0 0 {t_first - tclk/2} 0 {t_first - tclk/2 + 1n} {vdd}
+ {t_first + tclk/2} {vdd} {t_first + tclk/2 + 1n} 0)

* inj through 1 kOhm into the injector
* inj is unknown until the reset edge at 10 ns. It comes out at 0 V, because half a step
* there would inject charge that the Krummenacher takes longer than 1 us to remove.
Ainj [inj_d] [inj_logic] inj_dac
.model inj_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
Rinj inj_logic inj 1k

Vrst rst 0 0

* A failed operating point would leave the fire latch half set, so it starts cleared.
.ic v(xcore.xcontrol.q)=0

.control
save v(sh) v(hit) v(fired) v(amp) v(vdd) v(inj)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 0.5n 8.6u 0 2n

* injected pulses, in windows after the sequencer's rising inj edges
let half_supply = v(vdd)[length(v(vdd)) - 1] / 2
meas tran first_inj when v(inj)=$&half_supply rise=1
let t0 = first_inj - 100n
let t1 = first_inj + 200n
meas tran rest find v(sh) at=$&t0
meas tran first_peak max v(sh) from=$&first_inj to=$&t1
let first_amplitude = first_peak - rest
let testmode_peak_dev_pct = 0
let k = 2
while k le 4
  meas tran injected when v(inj)=$&half_supply rise=$&k
  let t1 = injected + 200n
  meas tran injected_peak max v(sh) from=$&injected to=$&t1
  let deviation = 100 * abs(injected_peak - first_peak) / first_amplitude
  if deviation gt testmode_peak_dev_pct
    let testmode_peak_dev_pct = deviation
  end
  let k = k + 1
end
let injected_mv = 1000 * first_amplitude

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

print injected_mv testmode_peak_dev_pct
rusage totalcputime
.endc
