# thalpix

thalpix is one photon-counting pixel channel for a hybrid X-ray readout chip in IHP SG13G2, on a
single 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). A silicon sensor of 100 fF brings holes to the
input. A charge amplifier with Krummenacher feedback integrates them, a CR-RC shaper filters the
step, a discriminator with a 6-bit trim DAC compares the pulse with a global threshold, and a 12-bit
counter counts the photons. Once the shaper has peaked, an active feedback discharge pulls the
amplifier back to its baseline and holds the shaper's feedback reset meanwhile, so the Krummenacher
current stays at 2 nA for low noise while hits arrive every 250 ns. A 4.8 fF injector, fired by an
on-pixel sequencer, lets a tester take S-curves of every pixel.

```
 sensor 100 fF -+-> in -> CSA -> amp = fb -> Cf | Krummenacher | discharge pair <= dis <- dis_ctl <- latch + starved delay <- hit
                |          '-> follower -> out -> CR-RC shaper -> sh -> disc + ----> hit
                |                          reset <- dis_ctl -'    vth -> disc - ,-> fire latch -> fired -> counter -> count[11:0]
                '- injector 4.8 fF <- inj <- sequencer <- clk   trim DAC (6 bit) -> disc load
 core: CSA, follower, feedback, discharge control, injector      = break points joined in the channel
```

Every analog block is a hand-written SPICE subcircuit in `circuit/` on the kit's devices, sized from
the gm/ID tables in `sizing/tables/` (made by `sizing/gmid.py`). The core (CSA, follower, feedback,
discharge control and injector) is drawn by `layout/core.py` with gdstk from the kit's KLayout
PCells. It measures 144.3 by 45.7 um (6599 um2) and is DRC and LVS clean in
`signoff run signoff/core.toml`, which also holds the core's own row. Every bench of the channel
simulates the core's extracted netlist, while the shaper, discriminator and trim DAC stay schematic. The counter and the test
sequencer are SystemVerilog in `rtl/` and run inside the ngspice benches through d_cosim and Icarus.
The counter is clocked by the fire latch output `fired`, which gives exactly one full-width edge for each discharge sequence.

## Results

The datasheet, `doc/datasheet.md`, gives every row with its figure at each corner, the pins, the
operating conditions and the main curves. The figures below come from `make check` by `.ci/run` on
a clean clone of commit f97b699, and the scan bench's two rows from the later run on a826e52, which
gave every other figure unchanged. Both are on the extracted core with the shaper, discriminator and
trim DAC on the schematic, at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, slow passives) and ff_hot
(1.32 V, 70 C, fast passives). ENC is an estimate from .noise at the shaper output over the charge
gain. The run on f97b699 ended `SIGNOFF PASS` for both configurations and took 982 s on 8 cores.
The rate bench came later, and its two rows come from its own runs
(`signoff sim signoff/thalpix.toml rate --corner tt`, and the same at ss_cold and ff_hot) on commit
614d722, not from `make check`. The range bench's three rows come from its
own runs at the three corners on commit b0bbeab, and the two baseline rows from the train and
mismatch benches' runs on f450da9; the circuit is the same in all of these runs.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| ENC with 100 fF (e rms) | 150 max, 90 stretch at tt | 72.8 | 65.3 | 88.3 | noise |
| Charge gain at the shaper peak (uV/e) | 40 min | 59.3 | 57.7 | 57.4 | pulse |
| 20 pulses of 2400 e at 250 ns, counted | 20 | 20 | 20 | 20 | train |
| Largest peak deviation in that train (%) | 5 max | 1.28 | 1.74 | 3.04 | train |
| 20 pulses at 125 ns, counted (stretch) | 20 | 20 | 14 | 20 | train125 |
| Test mode, injections less counts | 0 | 0 | 0 | 0 | testmode |
| 40 Poisson hits at 4 Mcps, counts less an ideal 125 ns counter's | 0 min | 0 | 0 | +6 | rate |
| Fired edges with no hit in the 60 ns before, same train | 0 | 0 | 0 | 0 | rate |
| 5 hits of 2400 e at 250 ns, threshold 500 e above rest, counted | 5 | 5 | 5 | 5 | range |
| 5 hits of 10 ke, same threshold, counted (open) | 5 | 5 | 5 | 10 | range |
| sh above rest after each discharge (e, open) | 100 max | 407 | 174 | 1391 | range |
| amp's shift after a discharge (mV, open) | 5 max either way | -8.8 | -5.6 | -28 | train |
| The same in 10 mismatch samples at ff_hot (mV, open) | 5 max either way | | | -54 to +24 | mismatch |
| CSA loop phase margin (deg) | 55 min | 92.8 | 93.3 | 93.6 | loop |
| CSA loop margin, discharge on (deg) | 55 min | 64.3 | 71.3 | 58.8 | loop |
| Shaper loop margin (deg) | 55 min | 99.7 | 86.5 | 75.9 | loop |
| Start-up from the supply ramp (us) | 100 max | 8.6 | 10.4 | 7.8 | power |
| Idle power (uW) | 40 max at tt | 29.0 |  |  | power |
| Model's shaper peak against the transistors' (%) | 5 max | 0.18 | 0.72 | 1.56 | model |
| S-curve fit on the model, ENC error (%) | 10 max | 2.75 | 3.64 | 0.55 | scan |
| S-curve fit on the model, threshold error (%) | 2 max | 0.05 | 0.08 | 0.12 | scan |
| Static-trip dispersion after trim, codes picked on static trips (e rms, 30 samples) | 40 max | 3.1 | | | trim |
| Static-trip dispersion at mid code (e rms, reported) | | 56.3 | | | trim |
| Logic bench failures, output bits unknown after reset | 0 | 0, 0 | | | logic, reset |
| Routed violations, worst setup and hold slack (ns) | 0, 0 min, 0 min | 0, 75.9, 0.095 | | | flow |

The project's own rows hold too: 5 ke linearity (-0.6 / -2.1 / -1.9 %, and -2.7 to -3.9 % at ff_hot
with 1.08 V), one `fired` edge for a chattering fire input, an injected peak within 1 % of the
first injection's, 5 hits counted in all 10 mismatch samples at ff_hot, and the trim LSB between
0.3 and 0.9 mV. The trimmed static trips spread by 5.8 e rms at 0 C and 6.3 e rms at 70 C with the
codes picked at 27 C (stretch rows). The trim rows are spreads of the discriminator's static trip
(vth falling slowly with the fire latch held clear and no pulse), with each sample's code picked on
its own static trip; they are not the spread of the threshold that hits see, which no bench
measures (see S-curves). The core's own row in `signoff/core.toml` holds at 0.25 / 0.24 /
0.25 mV.

CPU times depend on how busy the machine is. In that run the train took up to 183 CPU-seconds, the
125 ns train 157, a mismatch sample 68, a trim sample 58 (including its runs at 0 C and 70 C), the
model bench 52 and the scan bench 111, so the train and one mismatch sample were over the budgets of
3 minutes a run and 1 minute a sample. In the run before it, on commit 614469a with the same figures,
the largest were 164, 135, 54, 49, 48 and 108 CPU-seconds, all within budget. The rate bench took
127, 134 and 146 CPU-seconds at tt, ss_cold and ff_hot in its own runs, three at a time, and the
range bench 68, 67 and 88. The logic
flow takes about 5.5 CPU-minutes on its own.

With the range rows the channel's configuration no longer ends `SIGNOFF PASS`: four of its rows
fail and stand in `signoff/pending`, so `signoff run signoff/thalpix.toml` ends `SIGNOFF OPEN`, and
the channel is not signed off at a threshold 500 e above rest. `signoff/pending` lists what is
still open: one crossing, where fast transistors at 1.32 V and 70 C
with slow passives give a peak deviation of 6.25 % in the 250 ns train (`doc/crossings.md`), and the
four rows marked open above. At a threshold just above the noise the discharge fires the latch a
second time after each 10 ke hit at ff_hot, and it lands amp off the Krummenacher's balance at
every corner. Three redesigns of the discharge were drawn and run, and none counted every hit once
at all three corners; the design failures (`doc/failures.md`, Range and discharge landing) give
each one and why it failed.

## S-curves

A tester takes an S-curve of each pixel in one of two ways, and `calib/scurve.py` fits an erf to
either with scipy, weighting each point by its binomial error.

| Scan | Scanned value | Counts | 50 % point | Gain | ENC |
|---|---|---|---|---|---|
| charge | injected charge (e), threshold H mV above the baseline | rise | threshold (e) | H over the 50 % point | sigma (e) |
| threshold | threshold (mV above the baseline), injected charge Q | fall | pulse height (mV) | 50 % point over Q | sigma over the gain |

The benches inject with vtest_lo at 0.5 V and vtest_hi above it by the test step. Both levels must
sit well inside the supply: the injector's level selector is an inverter supplied from the two
levels, so it passes vtest_hi only well above the PMOS threshold and vtest_lo only well below vdd
less the NMOS threshold, and levels near ground or near vdd do not put the step on the injection
capacitor. At the nominal 4.8 fF the injector gives 29.96 e per mV of test step, so a charge scan
can also be given in test steps (`--values-mv`). The MIM capacitance's process spread moves that
scale (the kit's slow and fast capacitor models scale its area capacitance by 1.1 and 0.9), so a
charge given in test steps, and a gain or ENC read from it, carries that spread.

A scan file holds a point on each line (the value, the counts and the trials, or only the first two
with `--trials`). For a scan drawn at 1200 e and 70 e,

    python3 calib/scurve.py tests/cases/scurves/charge_clean.txt --scan charge --threshold-mv 72

prints `threshold_e = 1196.38`, `enc_e = 70.9444` and `gain_uv_per_e = 60.1814`, each with its
error. The fit refuses a scan that it cannot place, with a `ScurveError` and exit code 1. That is a
scan with no transition (every trial counted, none counted, a flat level, or ends that miss their
plateaus), one whose counts run the wrong way, one with fewer than 3 points in the transition, one
whose 50 % point or width (the 16 and 84 % points) lies outside the scanned range, one whose points
scatter far more than binomial counts around the best erf, and malformed input. The synthetic scans in `tests/cases/scurves/` are
written with fixed seeds by the `generate.py` beside them. A coarse scan in steps of more than about
one sigma can leave only 2 points in the transition and be refused even when it is clean, as the
two there in 5 mV steps (1.19 sigma) are.

A tester picks each pixel's trim code from S-curves of injected hits. A code picked on a static
level, as the trim bench picks it, does not trim the threshold that hits see: a hit must drive the
discriminator beyond its static trip to fire within the pulse, and that overdrive differs from
pixel to pixel and grows with the code.

## Model

`model/thalpix.va` is a Verilog-A model of the chain, compiled by OpenVAF (`make model`) and loaded
by ngspice as OSDI. It contains the CSA with Cf, its input capacitance and finite loop gain, the
Krummenacher pair with its tail node (its sink saturates at Ikrum/2), the follower, the fire latch,
starved delay and pulse timer as continuous states, the discharge pair, the CR-RC shaper with its
amplifier's transconductance and output mirror, and a tanh discriminator. The `model` bench
(`model/bench.py`) takes every parameter from block runs at its own corner (`model/parameters.py`).
The extracted core gives Cf, Cin, gm and A0 from an AC run with its charge loop opened at amp/fb,
and the Krummenacher, the follower, fire's coupling into the input and the discharge timing from a
2400 e hit, a 10 ke hit and a discharged 2400 e hit. The schematic shaper, loaded by the
discriminator and trim DAC, gives R1, C1, Cf2, Rf2 and its amplifier from a step through the
follower's output resistance. The bench then drives the model and the transistor chain with one
2400 e hit and compares the shaper peaks above rest (row `model_peak`, at most 5 %).

| Corner | Model peak (mV) | Transistors (mV) | Error (%) | Cf (fF) | Ikrum (nA) | Cf2 (fF) | C1/Cf2 | CPU-seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 142.58 | 142.33 | +0.18 | 8.66 | 1.95 | 11.35 | 14.1 | 44 |
| ss_cold | 139.27 | 138.27 | +0.72 | 9.34 | 1.93 | 12.99 | 13.5 | 52 |
| ff_hot | 135.71 | 137.86 | -1.56 | 7.98 | 2.68 | 9.77 | 14.8 | 47 |

These figures come from the model bench in `make check` by `.ci/run` on commit f97b699, the model
against the extracted core with the schematic shaper and discriminator. The CPU time counts ngspice
and the fits. The model's shaper also has the feedback reset that the discharge closes, with an
on-resistance that is not fitted, because it acts only after the peak. Every other parameter is printed by
the bench. The fitted Cf2 is the value that the shaper shows at the pulse's frequencies. It lies
below the drawn 16.6 fF, because Rf2's distributed capacitance to the substrate takes part of the
feedback current, so the shaper's gain C1/Cf2 is 14 rather than the 10 of the drawing. At ff_hot
the Krummenacher's recovery is less like a tanh than at the other corners, and the fit gives 2.68 nA
with a width of 98 mV (1.95 nA and 61 mV at tt). Its small-signal conductance still agrees with the
AC run within 1.2 %. The planted fault `fault_circuit_gain` draws Cf2 at twice its area. The pulse
bench at tt then reads 38.7 uV/e, and the model bench's Cf2 rises from 11.35 to 27.1 fF.

## Logic

`rtl/thalpix_logic.sv` holds the photon counter and the test sequencer. The counter advances on each
rising edge of `hit`, which carries the fire latch output `fired` in the channel, stops at 4095 and is
cleared while `rst_n` is low. The sequencer runs on the 10 MHz `clk`. When `start` rises with
`test_en` high, it fires `n_inj` pulses on `inj`, one every `period` clock cycles, and holds `busy`
high until the last pulse has had its low time. Each pulse is high for 3 cycles (0.3 us) and then low
for at least 15 (1.5 us), because the falling edge of inj injects the opposite charge and the
Krummenacher needs that long to remove it, so a period under 18 cycles is stretched to 18. With
n_inj = 4 and period = 20, for example, the pulses rise at 0, 2, 4 and 6 us and busy falls at 8 us.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | sequencer clock, 10 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| hit | in | 1 | counter clock, at least 125 ns between rising edges |
| test_en | in | 1 | test mode enable |
| start | in | 1 | a rising edge starts a burst |
| n_inj | in | 8 | pulses in a burst |
| period | in | 16 | clk cycles from one pulse to the next |
| inj | out | 1 | injector switch |
| busy | out | 1 | high while a burst runs |
| count | out | 12 | hits counted, saturating at 4095 |

start and test_en are synchronous to clk, and n_inj and period are taken when the burst starts. A
start that stays high fires one burst, and one that is already high when rst_n rises fires none. A
start while busy, with test_en low or with n_inj = 0 is ignored. When test_en falls during a burst,
no new pulse starts, the pulse in flight keeps its 3 high and 15 low cycles, and then busy falls. The
burst does not resume when test_en rises again.

In the channel benches the logic runs in Icarus through d_cosim (`rtl/thalpix_cosim.sv`). d_cosim
carries only logic levels, so n_inj = 4 and period = 20 are fixed when the vvp is built. The testmode
bench drives clk, rst_n, test_en and start from sources, and inj reaches the injector through a
dac_bridge and 1 kOhm.

`verif/logic_tb.sv` compares the outputs every clock cycle with a reference model written in the
testbench, a pulse schedule for the sequencer and a saturating count for the counter. Its stimulus
is directed and random from a fixed seed: periods of 0, 1, 17, 18, 19, 20 and 65535, bursts of 0, 1
and 255 pulses, start held high or repeated while busy, test_en dropped at several points, reset in
a burst, hits during bursts, and saturation. `verif/reset_tb.sv` drives every input unknown or
random while rst_n is low, keeps start, n_inj and period unknown while test_en is low afterwards,
and counts the output bits that are ever X or Z from the first reset edge on. Both are RTL
simulations. The routed netlist is not simulated.

`make flow`, like the flow bench, runs `flow/run.py`. It calls the stock OpenROAD-flow-scripts in
`$FLOW_HOME` for platform ihp-sg13g2 with `flow/config.mk` and `flow/constraint.sdc` up to `finish`,
on 2 cores with OR_SEED = 1, and writes every file into its run folder (`$SIGNOFF_DIR`, or
`build/flow`). The constraints give clk 100 ns and hit 125 ns as asynchronous clocks, 0.25 ns of
uncertainty and a 5 % derate, early and late. The script then times the routed block with its
extracted parasitics, in one OpenROAD session for the slow Liberty (1.08 V, 125 C) and one for the
fast (1.32 V, -40 C), and prints the violations left after detailed routing and the worst setup and
hold slack of the two. Any failed step, missing report or unreadable line stops it without a
figure. The flow's `make lvs` fails as installed, so the script does not call it and the routed
logic has no LVS.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Logic bench failures (of 996,940 checks) | 0 | 0 | `signoff sim signoff/thalpix.toml logic` |
| Output bits unknown after reset (10,446 samples) | 0 | 0 | `signoff sim signoff/thalpix.toml reset` |
| Violations after detailed routing | 0 | 0 | `signoff sim signoff/thalpix.toml flow` |
| Worst setup slack, slow and fast (ns) | 0 min | 75.91 | `signoff sim signoff/thalpix.toml flow` |
| Worst hold slack, slow and fast (ns) | 0 min | 0.095 | `signoff sim signoff/thalpix.toml flow` |

The slack comes from the routed layout with the flow's extracted parasitics, and the hold slack
includes the 0.25 ns of uncertainty. The block has 502 cells, 55 of them flip-flops, in 6845 um2
after synthesis. The power ring needs a core of 100 um or more, and the core is 140 by 140 um so
that detailed routing stays short (132 s against 334 s in a 100 um core).

## Scan bench

The `scan` bench (`calib/scan.py`) runs the S-curve fit on the model as a tester would run it on a
pixel. At its corner it makes the model's block runs and runs the noise bench's deck itself,
and then gives the model a seeded noise source (trrandom, a gaussian level drawn every 2 ns) in
series with the sensor, where the input device's series noise acts. The source is sized from the
model's AC transfer from the source to sh and the source's own spectrum, so that sh carries the
chain's ENC times its gain (4.32 mV rms at tt). A run of the model without hits must read the same
rms within 10 % (4.39 mV at tt). The set threshold is the noiseless model's trip for 2400 e, found
to 0.02 mV on two grids of channels without noise.

The scan has 21 thresholds from 3 sigma below that trip to 3 sigma above it, with 250 hits of
2400 e at each. Each threshold has its own copy of the model with its own noise source, so its
discriminator counts and its own latch starts the discharge, and the 21 points are independent as
a tester's are. All copies run in one transient, and every trial starts from the operating point
with 150 ns of noise before the hit. A tester instead spaces its injections until the channel is
back at rest, which takes the model about 2 us after a discharged hit. A trial counts when hit
rises, and `calib/scurve.py` fits the falling S-curve. The errors below are the fit's own
statistical ones (one sigma).

| Corner | ENC .noise (e) | ENC fit (e) | Error (%) | Threshold set (mV) | Threshold fit (mV) | Error (%) | CPU-seconds |
|---|---|---|---|---|---|---|---|
| tt | 72.77 | 70.76 +- 1.74 | -2.75 | 136.11 | 136.17 +- 0.11 | +0.05 | 121 |
| ss_cold | 65.29 | 62.91 +- 1.77 | -3.64 | 134.90 | 135.01 +- 0.11 | +0.08 | 119 |
| ff_hot | 88.28 | 87.79 +- 2.21 | -0.55 | 123.38 | 123.52 +- 0.12 | +0.12 | 112 |

The rows `fit_enc` (10 % at most) and `fit_thr` (2 % at most) hold at the three corners. These
figures come from the scan bench in `make check` by `.ci/run` on commit a826e52, that is the model with
its parameters from the extracted core and the schematic shaper and discriminator, against the ENC
from .noise of the extracted core with the schematic shaper, discriminator and trim DAC. The CPU
time counts the block runs, the chain's .noise run, the model's runs and the Python.

The fitted ENC reads low, by 0.6 to 3.6 % in these runs and by 4.9 +- 0.9 % at tt in the long
record below (41 thresholds, 1000 trials at each). The model's discriminator must see sh above the
threshold for about its delay of 10 ns before it trips, so the noiseless model trips on 2400 e at a
threshold 4.3 % below the peak (2400 e times the chain's gain) at tt, 2.4 % at ss_cold and 10.5 %
at ff_hot, and it averages the noise over that time. The S-curve is therefore narrower than sh's
rms (by 9 % at tt in the long record and 11 % at ff_hot), and the scan's lower gain (the trip over
the charge) puts most of that back, because the ENC is the width over that gain.

`make scurve` takes that long record at tt in four runs of 250 trials with seeds of their own
(about 100 CPU-seconds each, 505 in all with the block runs), and writes its table to
`doc/scurve.md` and its plot to `doc/plots/scurve_tt.png`. The fit gives 69.2 +- 0.7 e against
72.8 e from .noise, and 136.21 +- 0.04 mV against a noiseless trip of 136.12 mV.

![Threshold scan of the model at tt](doc/plots/scurve_tt.png)

## Range

A tester or a beamline runs the channel from a threshold just above the noise, and with photons
from a few keV to a few tens of keV. The `range` bench sets the threshold 500 e above rest from the
gain of one isolated 2400 e hit at 0.3 us (5.7 sigma of the 88 e ENC at ff_hot), clears the counter
at 0.65 us, and sends five 2400 e hits at 250 ns from 0.7 us. It clears the counter again at
1.95 us, reads the first count 10 ns before that, and sends five 10 ke hits at 250 ns from 2 us.
After every hit it takes sh's largest excursion above and below rest from the end of the discharge
pulse to 1 ns before the next hit, in electrons at that corner's gain.

| Corner | Threshold (e) | 2400 e counted | 10 ke counted | Above rest after a discharge (e) | Below rest (e) | CPU-seconds |
|---|---|---|---|---|---|---|
| tt | 501 | 5 of 5 | 5 of 5 | 407 | 390 | 68 |
| ss_cold | 502 | 5 of 5 | 5 of 5 | 174 | 1526 | 67 |
| ff_hot | 500 | 5 of 5 | 10 of 5 | 1391 | 315 | 88 |

These come from `signoff sim signoff/thalpix.toml range` at each corner on commit b0bbeab, on the
extracted core with the schematic shaper, discriminator and trim DAC, three runs at a time beside
other runs. At ff_hot every 10 ke hit fires the latch a second time: as the discharge ends amp is kicked, and it
then returns slowly from the discharge pair's balance to the Krummenacher's, 28 mV away at ff_hot,
so the shaper makes a bump that crosses the threshold once the latch has cleared. The rows
`count_large_hit`, `after_discharge_e` (at most 100 e, so that noise at ff_hot fires the latch again
after well under 1 % of hits) and the two baseline rows stay open. The bench steps by at most 3 ns;
with 2 ns and six hits of each the figures moved by 2 % and no count changed, and ff_hot took
129 CPU-seconds.

## Count rate

The `rate` bench counts hits that arrive at random, as the channel sees them in a beam. Like the
train bench, it sets the threshold at half the peak of one isolated 2400 e hit at 0.3 us and clears
the counter at 0.9 us. Then come 40 hits of 2400 e at a mean of 4 Mcps, drawn by `benches/arrivals.py`
with seed 4000 into `benches/rate_arrivals.spice`. Each hit is a current source of its own, so hits
closer than their 5 ns width add up as they would in the sensor. The deck writes `fired` and the
counter bits, and `measure/rate.py` compares the count with an ideal non-paralysable counter with
125 ns of dead time on the same arrivals. That counter counts a hit when at least 125 ns have
passed since the last hit it counted. A train of 40 hits scatters by several per cent around its
mean rate, so the rows compare the two counts rather than expect a fraction of the hits.

| Figure | Meaning | Row |
|---|---|---|
| hits | arrivals in the counted window | |
| ideal_count | hits that the ideal counter counts | |
| count | the channel's counter at the end | |
| rate_margin | count less ideal_count | `rate_margin`, at least 0 |
| rate_spurious | rising edges of `fired` with no hit in the 60 ns before them | `rate_spurious`, exactly 0 |

| Corner | Hits | ideal_count | count | rate_margin | rate_spurious | CPU-seconds |
|---|---|---|---|---|---|---|
| tt | 40 | 27 | 27 | 0 | 0 | 127 |
| ss_cold | 40 | 27 | 27 | 0 | 0 | 134 |
| ff_hot | 40 | 27 | 33 | +6 | 0 | 146 |

These come from the runs on commit 614d722 named above, on the extracted core with the shaper,
discriminator and trim DAC on the schematic. Runs with steps of up to 3 ns instead of 4 gave the
same counts in 140 / 132 / 159 CPU-seconds. The 40 hits fall within 8.38 us, which is 4.77 Mcps.
At tt and ss_cold the channel counts exactly the hits that the ideal counter counts. At ff_hot it
counts six more. Each of those six `fired` edges came 99.5 to 108 ns after the edge before it and
23 to 33 ns after a hit that the ideal counter drops. At ff_hot the fire latch is therefore ready
again about 100 ns after it fires, and a hit that arrives late in the discharge is counted. The pair
record agrees, since at ff_hot it counts both hits of a pair from 100 ns. Note that the 60 ns window
cannot tell a second firing of the discharge from a real hit when a hit happens to come in the
60 ns before it.

The bench steps by at most 4 ns between hits, not 2 ns as the other benches do. At 2 ns the same
runs took 173, 173 and 192 CPU-seconds, which put ff_hot over 3 minutes, and gave the same counts,
with every edge within 0.3 ns. Over the count-rate record's longer trains a discharge now and then
stops a run with a time step too small, at one step and not at another: with every run at 4 ns
one of the 21 stopped (ss_cold, 6 Mcps), at 3 ns three others (tt at 0.5, 2 and 10 Mcps), and at
2 ns two others (tt at 6 and 8 Mcps). So `make rate` runs a stopped run again at a smaller step.

`make rate` takes the count-rate curve outside CI. For each rate, `benches/arrivals.py` draws a
train with the rate in kcps as its seed and writes it into its own copy of the rate bench's deck in
`build/rate/steps`, and `records/thalpix.records.toml` counts it on the extracted core at tt,
ss_cold and ff_hot, one run for each corner and rate and three at a time. A run steps by at most
4 ns, as the rate bench does; one that stops with a time step too small is run again at 3 ns and
then at 2 ns, and the table names the step of each run. A train's window ends
where its next hit would have come, so the hits over the window are an unbiased estimate of the
incoming rate n, and the count over the window gives the counted rate m. `measure/rate.py table`
then fits m = n / (1 + n tau) and m = n exp(-n tau) to each corner's points, and to the ideal
counter's on the same trains, which shows how far the trains' scatter alone moves tau from 125 ns.
It writes the table to `doc/rate.md` and the curves to `doc/plots/count_rate.png`.

| Rate (Mcps) | 0.5 | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| Hits | 50 | 80 | 105 | 125 | 135 | 140 | 140 |

A run costs about 3 CPU-seconds for each hit and about 3 for each microsecond of the train at tt,
and some 15 % more at ff_hot. The hits above keep each run within about 10 CPU-minutes, so the
record takes about 3 CPU-hours in 21 runs. The low rates get fewer hits because their trains are
long and their counts hardly depend on the dead time (n tau is 6 % at 0.5 Mcps), while the high
rates carry the fit. At 4 Mcps the first 40 hits are those of the rate bench, since the seed is the
same. The path was checked once at tt with 0.5 and 10 Mcps and 60 and 160 hits
(`make rate RATE_CORNERS=tt RATES="0.5 10"` with the hits of that time), where the runs took 569 and
572 CPU-seconds and the non-paralysable fit gave 102 ns at tt against 113 ns for the ideal counter
on the same two trains. The hits were then cut to those above. The record itself waits for the
final circuit, so its dead times at the three corners are pending.

## Running it

The main job builds the core's GDS, runs the 20-pulse train at tt, prints its count and writes
`doc/plots/train_tt.png`:

    make train

The tests build the counter and the core's GDS from source, run pytest, and run the sign-off on
every configuration in `signoff/`:

    make check

Before the corners count as closed, every block's shortest bench runs once at the five crossings of
the specification's ranges that the locked corners leave out. CI does not start them. They end by
rewriting `doc/crossings.md`, whose last run on the extracted core took about 21 CPU-minutes:

    make crossings

Three more records are too long for CI. `make pairs` runs pairs of 2400 e hits at spacings from 40 to
250 ns on the extracted core at the three corners (about 2.5 CPU-minutes each) and writes
`doc/pairs.md` and `doc/plots/pairs.png`. `make scurve` takes the model's long threshold scan at tt
(about 9 CPU-minutes) and writes `doc/scurve.md` and `doc/plots/scurve_tt.png`. `make rate` counts
Poisson trains from 0.5 to 10 Mcps on the extracted core at the three corners (up to about
10 CPU-minutes for each of its 21 runs) and writes `doc/rate.md` and `doc/plots/count_rate.png`.
`RATE_CORNERS` and `RATES` can name fewer, for example `make rate RATE_CORNERS=tt RATES="0.5 10"`.
After `make check`
and `make pairs`, `make datasheet-plots` redraws the datasheet's curves from their run folders and
writes the table of rows into `build/datasheet_rows.md`.

`make layout-plot` redraws `doc/plots/core_layout.png` from the GDS, and `make flow` takes the logic
through the stock OpenROAD flow into `build/flow`.

`.ci/run` installs the Python packages of `requirements.txt` (gdstk among them) and runs
`make check`. Both commands need ngspice 45, OpenVAF, Icarus Verilog 13, KLayout, OpenROAD and
Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, and the
`signoff` command, which is the project's sign-off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows that fail stand in `signoff/pending` it
ends with `SIGNOFF OPEN`, which CI accepts.

![Train bench at tt](doc/plots/train_tt.png)

![Core layout](doc/plots/core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | csa, feedback, dischargectl, injector, core, shaper, disc, trimdac, channel |
| `layout/` | the core's gdstk script, its PCell maker and its picture |
| `benches/` | ngspice decks, the test fixture and bias periphery, the channel at a deck's top level, the trim search and code choice, the Poisson train generator |
| `sizing/` | gm/ID sweep and its tables |
| `measure/` | edge count, counter readout, loop gain, noise contributors, scan figures, counts against an ideal counter with the dead-time fits, CPU time read from bench output, the fire latch's node in a core netlist |
| `model/` | Verilog-A model of the chain, its parameter fits from block runs, the model bench |
| `calib/` | S-curve fit, scan bench on the model and its long record |
| `rtl/`, `verif/` | counter and test sequencer, their d_cosim wrapper, the self-checking and reset testbenches |
| `flow/` | configuration, constraints and script for the stock OpenROAD flow |
| `signoff/` | sign-off configurations of the channel and the core, locked limits, open items |
| `crossings/` | crossing corners and the script that writes their table |
| `records/` | configuration of the records too long for CI, and the datasheet's plot and table script |
| `doc/` | datasheet, design review, design failures, crossing, pair and S-curve tables, plots |

The Python folders are layered with measure/ at the bottom, then benches/, model/ and calib/. A module
imports only from its own folder or the ones below it, so the probe naming of the fire latch and the
reader of printed figures sit in measure/, where every bench can reach them.
