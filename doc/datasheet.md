# thalpix pixel channel

thalpix is one photon-counting channel of a hybrid X-ray pixel readout chip, built in IHP SG13G2 on a
single 1.2 V supply. A silicon sensor of 100 fF brings holes to the input. A charge amplifier with
Krummenacher feedback integrates them, a CR-RC shaper filters the step, a discriminator with a 6-bit
trim DAC compares the pulse with a global threshold, and a 12-bit counter counts the photons. Once the
shaper has peaked, an active feedback discharge pulls the amplifier back to its baseline and holds
the shaper's feedback reset meanwhile, so the Krummenacher current stays at 2 nA for low noise while
hits arrive every 250 ns. A 4.8 fF injector, fired by an on-pixel sequencer, lets a production tester
take S-curves of every pixel.

Every figure below names the run that made it and says whether it comes from the extracted layout
of the core (CSA, follower, feedback, discharge control, injector), from the schematic of the
shaper, discriminator and trim DAC, or from the Verilog-A model. ENC is an estimate from .noise at
the shaper output over the charge gain, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

## Block diagram

```
 sensor 100 fF -+-> in -> CSA -> amp -> Cf | Krummenacher | discharge pair <- dis_ctl <- latch + starved delay <- hit
                |          '-> follower -> out -> CR-RC shaper -> sh -> disc + ----> hit
                |                               reset <- dis_ctl -'   vth -> disc - ,-> fire latch -> fired -> counter -> count[11:0]
                '- injector 4.8 fF <- inj <- sequencer <- clk      trim DAC (6 bit) -> disc load
 core (drawn): CSA, follower, feedback, discharge control, injector
```

A hit of 2400 e lowers amp by about 45 mV. The follower hands the step to the shaper, which inverts
it and peaks about 140 mV above its rest level 28 to 40 ns later. When the shaper crosses the
threshold the discriminator raises hit, the fire latch sets, `fired` clocks the counter, and a
current-starved delay starts the discharge pulse 26 to 44 ns after the fire. For the 55 to 63 ns of
that pulse a PMOS pair pulls amp back to its rest level with a time constant of about 5 ns, and a
switch across the shaper's feedback capacitor holds the shaper at rest, so the shaper does not turn
amp's fast return into an undershoot. The latch clears once the pulse has ended and hit is low.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | analog in | sensor input, 100 fF sensor to ground |
| vth | analog in | global threshold, shared by a column |
| vref | analog in | CSA reference, 0.6 V |
| vref_sh | analog in | shaper reference and rest level, 0.5 V |
| vtest_lo, vtest_hi | analog in | injection levels, vtest_lo 0.5 V and vtest_hi above it by the step in the benches; 30 e per mV of their difference at the nominal 4.8 fF, moved by the MIM capacitance's process spread; levels near ground or vdd fail, as the level switch cannot pass a level near either rail |
| code0 to code5 | digital in | trim code, static levels, code 32 at mid range |
| rst | digital in | holds Cf reset and the fire latch clear, high for 2 us after power-up |
| vb_load, vb_casp, vb_casn, vb_fol | bias in | CSA load, cascodes and follower lines |
| vb_krum, vb_dis, vb_dly, vb_pulse | bias in | Krummenacher, discharge, delay and pulse-timer lines |
| vb_sh, vb_shp, vb_shcasp, vb_shcasn | bias in | shaper lines |
| vb_disc, vb_trim | bias in | discriminator tail and trim unit lines |
| sh, hit, fired, amp, out, dis_ctl | analog out | observation points of the benches |
| vdd, vss | supply | 1.08 to 1.32 V |

The logic block `thalpix_logic` is one SystemVerilog module (`rtl/thalpix_logic.sv`).

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 10 MHz sequencer clock |
| rst_n | in | 1 | asynchronous reset, active low |
| hit | in | 1 | counter clock, the channel's `fired` |
| test_en, start | in | 1 | test mode and its start |
| n_inj | in | 8 | number of injections |
| period | in | 16 | injection period in clk cycles |
| inj | out | 1 | injector drive |
| busy | out | 1 | high while the sequencer runs |
| count | out | 12 | hit count, saturating at 4095 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Sensor capacitance | | 100 | | fF |
| Krummenacher current in the pixel | | 2 | | nA |
| clk | | 10 | | MHz |
| Threshold above the rest level (range bench) | 500 | | | e |
| Photon charge (range bench) | 2400 | | 10000 | e |

The sign-off corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, slow passives) and ff_hot
(ff, 1.32 V, 70 C, fast passives). The range bench tries the channel at the lowest threshold in the
table, 500 e above rest (5.7 sigma of the 88 e ENC at ff_hot), with hits of 2400 e (about 9 keV in
silicon) and of 10 ke (about 36 keV). At that threshold 10 ke hits are counted twice at ff_hot,
which the range rows below record as open. Bias lines come from diode-connected devices of a column
periphery fed by bench currents, so the pixel's own supply current is its power.

## Specification rows

The table gives every row of the sign-off configuration `signoff/thalpix.toml`, from the run of
`make check` by `.ci/run` on a clean clone of commit a826e52 (1018 s on 8 cores, `SIGNOFF PASS`).
Where a row holds at one corner alone, the other cells are empty. The last column says what was
simulated: "extracted" is the extracted core with the schematic shaper, discriminator and trim DAC,
"model" is the Verilog-A model with its parameters from block runs of that netlist, "RTL" is
Icarus on `rtl/thalpix_logic.sv`, and "routed logic" is the block after the stock OpenROAD flow.
The trim rows are the spread of the discriminator's static trips in 30 fixed-seed mismatch samples
at tt, with each code picked on the sample's own static trip (see Threshold dispersion); the
mismatch count holds in 10 samples at ff_hot, and the low-supply linearity holds at ff_hot with
1.08 V at 0 C and 70 C.
Stretch rows gate nothing.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| enc | at most 150 | e rms | 72.77 | 65.28 | 88.28 | extracted |
| gain | at least 40 | uV/e | 59.3 | 57.65 | 57.39 | extracted |
| function_tt | 20 | counts | 20 |  |  | extracted |
| count | 20 | counts | 20 | 20 | 20 | extracted |
| pileup | at most 5 | % | 1.282 | 1.737 | 3.042 | extracted |
| testmode | 0 | counts | 0 | 0 | 0 | extracted |
| thr_spread_after (static trips) | at most 40 | e rms | 3.123 |  |  | extracted |
| thr_spread_before (stretch; static trips) | reported | e rms | 56.31 |  |  | extracted |
| pm | at least 55 | deg | 92.79 | 93.26 | 93.58 | extracted |
| discharge_pm | at least 55 | deg | 64.32 | 71.26 | 58.8 | extracted |
| shaper_pm | at least 55 | deg | 99.73 | 86.49 | 75.91 | extracted |
| startup | at most 100 | us | 8.621 | 10.44 | 7.757 | extracted |
| power | at most 40 | uW | 29.02 |  |  | extracted |
| model_peak | at most 5 | % | 0.1768 | 0.7244 | 1.559 | model against extracted |
| fit_enc | at most 10 | % | 2.754 | 3.645 | 0.5519 | model |
| fit_thr | at most 2 | % | 0.0501 | 0.0795 | 0.1161 | model |
| logic_failures | at most 0 | failures | 0 |  |  | RTL |
| reset_unknowns | at most 0 | outputs | 0 |  |  | RTL |
| route_violations | at most 0 | violations | 0 |  |  | routed logic |
| setup_slack | at least 0 | ns | 75.91 |  |  | routed logic |
| hold_slack | at least 0 | ns | 0.0949 |  |  | routed logic |
| enc_typ (stretch) | at most 90 | e rms | 72.77 |  |  | extracted |
| count_125ns (stretch) | 20 | counts | 20 |  |  | extracted |
| one_edge_per_hit | 1 | edges | 1 | 1 | 1 | extracted |
| testmode_peak_dev_pct | at most 1 | % | 0.2237 | 0.3899 | 0.06419 | extracted |
| trim_lsb_mv | 0.3 to 0.9 | mV | 0.572 to 0.6948 |  |  | extracted |
| linearity_5ke | -5 to 5 | % | -0.5841 | -2.149 | -1.851 | extracted |
| linearity_5ke_low_supply | -5 to 5 | % |  |  | -3.894 to -2.671 | extracted |
| count_mismatch | 5 | counts |  |  | 5 to 5 | extracted |
| count_125ns_corners (stretch) | 20 | counts |  | 14 | 20 | extracted |
| thr_spread_after_0c (stretch; static trips) | at most 40 | e rms | 5.812 |  |  | extracted |
| thr_spread_after_70c (stretch; static trips) | at most 40 | e rms | 6.328 |  |  | extracted |

Seven rows came after that run, with the range and rate benches. Their figures come from the
benches' own runs at each corner (`signoff sim signoff/thalpix.toml range` on commit b0bbeab, and
`signoff sim signoff/thalpix.toml rate` on 614d722) and, for the two baseline rows,
from the train and mismatch benches' runs on f450da9; the circuit is the same in all of them. Four
are open (`signoff/pending`).

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| count_low_threshold | 5 | counts | 5 | 5 | 5 | extracted |
| count_large_hit (open) | 5 | counts | 5 | 5 | 10 | extracted |
| after_discharge_e (open) | at most 100 | e | 406.8 | 173.8 | 1391 | extracted |
| baseline_shift (open) | -5 to 5 | mV | -8.8 | -5.6 | -28 | extracted |
| baseline_shift_mismatch (open) | -5 to 5 | mV |  |  | -54 to +24 | extracted |
| rate_margin | at least 0 | counts | 0 | 0 | 6 | extracted |
| rate_spurious | 0 | edges | 0 | 0 | 0 | extracted |

The drawn core has its own configuration, `signoff/core.toml`, with DRC 0 and an LVS match in the
same run. Its row needs amp's level before a hit to change by 0.5 mV at most from one discharged hit
to the next: 0.246 / 0.239 / 0.254 mV at tt / ss_cold / ff_hot. The core's area is 6599 um2.

Three figures miss a stretch row or an aim. The 125 ns train counts 14 of 20 at ss_cold, where the
second of two hits 125 ns apart peaks 28.5 % low on the first one's tail (see the pairs below), so
in a train some hits stay under the threshold. ENC at tt is 72.8 e against the project's aim of
about 60 e, because the drawn input node carries 28 fF of wiring. The crossing of fast transistors
at 1.32 V and 70 C with slow passives misses the pileup row (6.25 % against 5 %), which
`doc/crossings.md` records.

## Curves

### Shaper pulse

![Shaper pulse at each corner](plots/shaper_pulse.png)

The isolated 2400 e hit of `make pairs` at each corner, extracted core. The pulse ends where the
discharge starts, and the small swings after it come from amp's kicks at the start and end of the
discharge pulse.

### Noise contributors

![Noise contributors at tt](plots/noise_contributors.png)

The five largest contributors to the ENC at tt, from the noise bench's post script in the same
run, summed in quadrature with the rest (72.8 e in all). The CSA's input device gives 46.3 e and its
load 38.7 e. The shaper's input resistor R1 and the Krummenacher's reference device follow at about
15 e each.

### Threshold dispersion

![Static trips before and after trim](plots/threshold_dispersion.png)

The static trips of the 30 fixed-seed mismatch samples of the trim bench at tt, in the same run: the
level at which the discriminator trips as vth falls slowly with the fire latch held clear and no
pulse on sh. At mid code they spread by 56.3 e rms. Each sample's code is picked on its own static
trip, and after trim the static trips spread by 3.1 e rms, with an LSB between 0.572 and 0.695 mV.
With the same codes and the same mismatch, they spread by 5.8 e rms at 0 C and 6.3 e rms at 70 C,
taken at the 27 C gain. These figures are not the spread of the threshold that hits see, which no
bench measures. A hit must drive the discriminator beyond its static trip to fire within the pulse,
and that overdrive differs from pixel to pixel and grows with the code, so codes picked on static
trips do not trim the hits' threshold. A tester picks each pixel's code from S-curves of injected
hits.

### S-curve

![Threshold scan of the model at tt](plots/scurve_tt.png)

A tester scans the threshold (or the injected charge) and fits an erf to the counts with
`calib/scurve.py`. The 50 % point gives the pulse height or the threshold, and the width gives the
noise. The plot is the long record of `make scurve` on the Verilog-A model at tt (41 thresholds,
1000 hits of 2400 e at each), with a seeded noise source sized so that the model's shaper carries
the transistor chain's .noise ENC. The fit gives 69.2 +- 0.7 e against 72.8 e from .noise, and a
threshold 0.07 % above the model's noiseless trip. The fit reads the ENC a few per cent low, because
the discriminator needs about 10 ns above the threshold to trip, so it trips a little below the peak
and averages the noise over that time. The table is in `doc/scurve.md`.

### Double-pulse resolution

![Pairs of hits](plots/pairs.png)

Two 2400 e hits at spacings from 40 to 250 ns, made by `make pairs` on the extracted core. Each
point is the second peak's height against the isolated pulse's, and a circle marks a pair whose
second hit was not counted.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shortest spacing with both hits counted (ns) | 125 | 125 | 100 |
| Second peak at 125 ns (%) | -5.9 | -28.5 | -4.3 |
| Second peak at 250 ns (%) | -0.5 | -0.8 | -1.7 |
| Deepest swing below rest after an isolated hit (% of the pulse) | -9.5 | -19.8 | -12.1 |

A second hit 40 to 60 ns after the first rides on the first pulse, and the pair counts once. One
that comes while the discharge runs is lost, because the discharge pair removes its charge and the
shaper is held reset. That is the 80 ns pair at every corner and the 100 ns pair at tt and ss_cold.
The table by spacing is in `doc/pairs.md`.

### Core layout

![Core layout](plots/core_layout.png)

The core measures 144.3 by 45.7 um (6599 um2). It is DRC and LVS clean in
`signoff run signoff/core.toml`.
