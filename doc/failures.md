# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix that went in.
Figures are from schematic runs at the corner named.

## Core

**Discharge loop had 35 degrees of phase margin.** About 45 fF sat on amp, mostly the drains of wide
cascodes. Narrower two-finger cascodes and a smaller Krummenacher gate on fb moved the crossover from
28 to 56 MHz, and the margin with the pair on is now 68 degrees at tt.

**Krummenacher settled 10 mV above vref.** The half-tail sink copy saw another Vds than the sink, and a
long lv NMOS still moves about 6 % per 100 mV. A replica pair now sets the copy's drain voltage.

**1 nA sink out of saturation at ff_hot.** The 1 nA NMOS diode sat at 21 mV and the sink ran at
1.36 nA. Stacks of four minimum-length devices replaced it, and the equilibrium is within 1.1 mV of
vref at tt, ss_cold and ff_hot.

**Discharge output leaked into the input.** With Vgs = 0 the sink leaked 37 pA at tt and about 3 nA at
ff_hot. Its source now sits on dis_b, which is at vdd while the discharge is idle, and its gate is
grounded then too (a lifted source alone still leaked 0.55 nA in reverse at ff_hot).

**Switch charge left on Cf.** A series source switch kicked its node to -0.22 V at turn-off (about
-130 aC into the input), a 2 um long sink released about 70 aC of channel charge, and the sink's gate
overlap left 36 aC (4.5 mV on amp). The source is now driven by the dis inverter, the sink is 0.25 um
long, and a dummy gate that swings the other way cancels the overlap charge.

**Discharge tail slow to start.** On its own the 0.2 uA tail needed about 30 ns to lift its common source
by 0.4 V. A kick capacitor from dis now moves that node at both edges.

**Tail copy ran 6 % high.** A half-width copy of the tail suffered the narrow-width effect and gave a
4 mV offset. The tail is now two units, each equal to the copy.

**Start-up stalled by bias decoupling.** Decoupling the Krummenacher bias line with 10 pF at 20 nA took
start-up past 100 us. The reference now runs at 200 nA with 1 pF.

**Krummenacher sink railed amp under mismatch.** The half-tail sink was built from stacks of
minimum-size devices (0.15/0.13 um), whose threshold spread moves a nA current by a factor of two or
more. In 2 of 4 trim samples at tt the sink took more than the tail could give, and amp sat at the
rail with no gain. The stacks now use 0.3/2 um devices, and all 30 samples keep a gain of 50 to
60 uV/e.

**CSA load noisier than the input device.** The 8/1 um load at gm/ID 9.5 gave 41.7 e of 70.6 e at
tt, more than the input device, because its thermal noise adds straight to the input current. It is
now 12/4 um at gm/ID 6, the lowest gm that the headroom above amp leaves at ss_cold. Degenerating it
with rppd instead gave 2 e less but made the ss_cold operating point fail.

## Drawn core

Figures in this part are from the extracted core, in `signoff run signoff/core.toml` and
`signoff sim signoff/thalpix.toml BENCH`, at the corner named.

**Input coupled to fb and the injector through long tracks.** The first layout ran every net in
one 141 um channel, and the input picked up 15 fF to fb and 12 fF to the injector's bottom plate.
The gain read 186 uV/e and the discharge misfired. The input now runs on its own Metal2 buses
beside the rails, and sensitive nets keep loud neighbours off the next track.

**Discharge tail under-kicked.** The drawn dc carries about 10 fF of wiring, so the 1.5 um kick
capacitor lifted it by 0.33 V of the 0.5 V the pair needs at ff_hot. The fixed sink then ran
ahead of the pair, amp overshot by 90 mV and the residue reached 2.5 mV. The kick capacitor is
now 2.4 um on a side, and the tail, the pair and the steering device sit together in one group.

**Sink bias drooped at turn-on.** The sink gate and the edge of dis_b took charge from dg, which
fell from 160 to 80 mV and took 20 ns to recover on its 0.1 uA diode. The sink lagged the pair
and amp first moved the wrong way. The replica runs at 0.4 uA, with the diode's fingers equal to
the sink's, and a 37 fF reservoir holds dg.

**Krummenacher nodes carried charge from hit to hit.** A Metal3 track of fb two tracks from km,
the Krummenacher sink gate, coupled 1.95 fF, and km takes about 0.5 us to settle, so each hit
moved the sink for the next ones. The tail node kc carried 3 fF of wiring, whose charging current
ran through the pair into the input. km now has a 15 fF capacitor, the nA nodes keep other
signals four tracks away, and the tail sits between the pair's devices (kc wiring 1.5 fF).

**Injector double-counted at ss_cold.** The bottom plate's track ran beside inj_b with 3 fF. At
ss_cold the selector's PMOS holds the plate only weakly at 0.58 V, so the falling edge of inj_b
kicked positive charge into the input and the testmode bench counted 8 of 4. The bottom plate
now keeps switching tracks off its neighbours (0.85 fF left, all in the devices).

**Clamping the pair's fb-side node made the discharge worse.** A clamp on dl between discharges,
meant to start every discharge alike, loaded dis_b and moved the track assignment, and the
discharge ended 14 to 26 mV off balance. It was taken out.

## Shaper and discriminator

**MOS transconductor as Rf2.** A weak-inversion pair with a 30 nA tail is linear over only about
70 mV, so a 2400 e pulse peaked at 212 mV 53 ns after the step with 15 to 25 % nonlinearity. Rf2 is
now rhigh (four sections, 1.17 MOhm), and C1 and Cf2 are doubled to 162 and 16.6 fF. A high-pass
at the input instead was linear but raised the shaper's own ENC from 28 to 55 e.

**Shaper output mirror in triode.** The NMOS cascode line sat at 0.41 V. A narrower, longer periphery
diode now gives 0.54 V.

**Discriminator too slow or too offset.** A large second-stage PMOS on the mirror output put 44 fF on
the slow node and gave 13 ns of delay. A fast diode-loaded version gave 13 mV of offset sigma. The
first stage has diode loads and a small second stage compares their currents, with 10 ns of delay
and 2.8 mV of offset sigma at tt.

**A stretched shaper reset lost the 125 ns pair at ss_cold.** Holding the shaper's reset about
20 ns past the discharge pulse (a weak pmos charging 20 fF) cut the bump after release at ff_hot
from 41 to 26 mV 125 ns after the hit, but at ss_cold the second hit of the 125 ns pair fell inside
the longer hold and was lost, so the shortest spacing with both hits counted rose from 125 to
150 ns. The reset follows dis_ctl alone.

**No operating point for .noise once the shaper had its reset.** With the reset switch's gate on
dis_ctl, a loop ran from the fire latch through the shaper and the discriminator back to the latch,
and gmin stepping, source stepping and the transient operating point all failed for .noise at tt
and at every crossing. Nodesets on the bias lines, amp or dis_ctl, and a buffer in front of the
gate, changed nothing. With the gate tied low the noise bench converged as before (72.8 e at tt),
so the noise bench, which measures the idle channel where dis_ctl is low, ties the reset open. The
loop bench does the same, and the benches that place the core and shaper themselves (chatter,
residue) wire the reset to dis_ctl as the channel does.

**Firing kicked the shaper output.** The hysteresis sink's node jumped and coupled 10 to 14 mV into
the shaper through vb_disc. Its current is now steered between trim_n and vdd, and the kick is about
2 mV.

**Shaper compressed a 5 ke hit at ff_hot.** With a 3.4 uA tail the summing node moved by 35 mV on
a 5 ke hit where R1 is lowest, and the weak-inversion pair cut the peak by 19 %. A follower sink
of 3 uA changed nothing. The shaper runs at twice the current, and the error is 2 % or less.

**Trim LSB spread over corners.** A periphery diode four times wider than the unit, together with
the narrow-width effect in weak inversion, spread the LSB from 0.32 to 1.0 mV. The line is now four
unit-size copies (0.55 to 0.68 mV).

## Counter and benches

**Counter counted every hit twice.** An adc_bridge with a band between its thresholds passes an
unknown state, and the counter took 0 to X and X to 1 as two rising edges. Both thresholds sit at
vdd/2.

**A missing counter looked like a zero count.** Without its vvp file d_cosim only warns and every
output stays a known 0. The counter's reset now starts high, so the bits are unknown (vdd/2 through
the dac_bridge) until 10 ns, and `measure/counter.py` prints `cosim_alive` and `unknown_bits` for every
counting bench.

**Peak deviation of 7.5 % after a sub-threshold flood.** Twenty 1080 e pulses every 250 ns bring
0.69 nA, so the Krummenacher holds amp about 62 mV low while they last, and it needs about 2.5 us to
return to 1 %. A train that started right after the flood rode on that recovery. The counted train
now starts 3.25 us after the flood, and amp's lowest level during the flood is printed.

**Time step too small in the trim search.** With the discharge acting on every trip of a slow
threshold ramp, about one sample in ten stopped with a time step too small. The search now holds
the fire latch clear through rst, so the shaper stays at rest, and the threshold jumps with 50 ns
edges.


**Operating points failed at ss_cold.** Nodesets of 0.3 V on the input and vref on amp, put in the
fixture as a guess, sent the ss_cold operating point of the loop bench into gmin and source stepping,
which both failed. Without them the .noise operating point of the noise bench failed at ss_cold,
because .ic clears the bistable fire latch for the transient only. The fixture has no nodesets now,
the noise bench clears the latch with a nodeset that every analysis uses, and both benches keep the
threshold 72 mV above the rest level. The loop bench converges with no hint at all three corners.
The channel's operating point stays sensitive to such hints, so a new hint is tried at every corner.

**A test hung on a missing co-simulation file.** With a missing vvp, Icarus' bridge in ngspice
deadlocks at random, so the test of a missing vvp passed once and hung once. The probe runner now
refuses a missing vvp before ngspice starts, and a planted patch that holds the outputs at 0 stands
for a co-simulation that never ran.

**Operating points went to NaN.** From a zero start Newton can swing a node by kilovolts, and the
kit's R3 resistor model then returns NaN, so about one operating point in ten failed after any
small change, with no pattern. The options now put 1 TOhm from every node to ground, and the
fixture sets the shaper's nodes to vref_sh, where they sit at DC. Going straight to gmin stepping
(noopiter) broke the supply-ramp start of the power bench, and node damping stopped one trim
sample with a time step too small at a trip, so neither is used.

**Time step too small in the pairs bench.** At ss_cold the run stopped 24 ns after the first hit of
the 50 ns pair, after the shaper's R3 resistors had warned of terminal voltages beyond their vmax.
It stopped at the same point when run again. With a largest step of 1 ns instead of 2 ns it ran
through, so the pairs bench uses 1 ns.

**A trim rerun at 0 C stopped at its trip.** In the sign-off run one of 60 temperature reruns
(sample 16 at 0 C) stopped with a time step too small where hit rose, after the kit's models had
swung vb_load out of range. The same rerun ran through with largest steps of 2 ns and of 3 ns, and
both gave the same trip. A rerun that stops so is now made again in an ngspice run of its own at
that temperature with 2 ns steps. The 27 C trips must still come from the check run.

**Trim over temperature took the sample over its minute.** Running the trim code again at 0 C and
70 C over the whole check segment added 20 CPU-seconds to a sample of about 50. The check run now
starts with the trim code, whose ramp begins 0.1 us earlier because the code is already set at the
operating point, and each rerun stops at the end of that segment. A mid-code window of only 1 mV
either side, tried to save more, moved that trip by 0.5 mV, because the discriminator had not
settled from the step above the window, so the sameness check failed.

## Calibration

**S-curve widths read low.** With each point weighted by the binomial error of its own counts, the
points that happened to read near 0 or 1 weighed most and the fit narrowed the curve. Over the 40
seeded scans of `test_errors_match_the_scatter` (20 trials a point, 1200 e and 70 e set) the width
came out 1.74 of its quoted errors low on average. `calib/scurve.py` now takes the errors again from
the fitted curve until the fit settles, which gives the binomial maximum-likelihood fit, and the
same scans read 0.03 errors low with a spread of 1.02.

**Coarse scans refused because the reweighting never settled.** A threshold scan of 12 points in
4.2 mV steps (one sigma) with 50 trials a point was refused after 100 reweightings. Even with the
curve behind the errors moving halfway to each new fit, the fits kept swinging between 143.22 mV
with a sigma of 4.21 mV and 143.30 mV with 4.09 mV. A charge scan in 84 e steps (1.2 sigma) with
50 trials wandered between 1196 and 1209 e without a pattern. A fit that has not settled after
its reweightings now goes straight to the maximum of the likelihood that the reweighting solves,
starting between its last two fits, and that maximum must pass the same settling test. Scans that
settle take the same path as before and give the same fits. In
`test_swinging_reweighting_goes_to_the_likelihood_maximum` the two scans now give 143.26 +- 0.59 mV
with a sigma of 4.16 +- 0.56 mV, and 1201 +- 11 e with 76 +- 10 e, against 144 mV, 4.2 mV, 1200 e
and 70 e drawn.

Twelve more coarse scans (steps of 0.8 to 1.2 sigma, 20 to 50 trials) are among the generated
cases of `test_generated_case`. Ten fit within 4 of their own errors of the values drawn. The two
in 5 mV steps (1.19 sigma) are refused because the fitted curve leaves only 2 points between 5 and
95 %, and they stay as listed misses, because a fit needs 3 points in the transition. Steps of
more than one sigma therefore risk a refusal whatever the number of trials.

## Model

Figures in this part are from the model bench (`signoff sim signoff/thalpix.toml model`) at the
corner named, while the model was being built.

**Model peaked 1.9 % high at tt.** Three terms were missing. The AC run sees only amp's side of the
probe at amp/fb, so the load capacitance that it gave left out fb's wiring and gates, and the model's
CSA rose about 1 ns early. The Krummenacher started from no current, while the drawn pair's tail
follows fb through the feedback device's gate within a few ns, so the model left 0.5 mV more on amp
by 20 ns. And in the drawn core fire couples about 10 aF into the input, which puts 1.1 mV on amp
when hit rises, 6 ns before the peak. Ca now comes from the core's rise, the model's tail node has
the gate coupling Cgs_kfb, and hit injects Cfire times its swing. The error is now 0.14 %.

**Krummenacher's current and width traded off.** With a 2400 e and a 5 ke hit, amp fell at most
88 mV, and at ff_hot the fit gave 3.6 nA with a width of 134 mV, because the recovery looked almost
linear. The second hit is now 10 ke, which drives the pair close to its limit, and ff_hot gives
2.68 nA and 98 mV.

**Model's operating point failed at ss_cold.** From a zero start the Krummenacher's exponentials
left the input's row without a usable pivot, so ngspice reported a singular matrix and fell back to
the transient's own operating point. The model deck now sets nodesets at the rest levels, and any
singular matrix fails the bench.

## Logic

**The co-simulation looked dead once the sequencer was in.** d_cosim passes an output on to ngspice
only when Icarus reports a change. The counter had been X from time 0 next to inj and busy tied to 0,
and those constants changed at time 0, which carried the X along. With inj and busy in registers
nothing changed until the reset edge, every bit read a known 0 at 8 ns, and `cosim_alive` was 0 in
the testmode bench and the probe. The co-simulation wrapper now holds its outputs at 0 for the first
delta at time 0, so ngspice gets the unknown counter until the reset edge.

**Routing the logic took over 5 minutes.** In a 100 by 100 um core the 502 cells filled about 70 %,
and on the platform's own tracks, which miss the cells' grid, pin access alone took 5 CPU-minutes.
The flow script now gives tracks on the 0.48 by 0.42 um grid with a layer adjustment of 0.3, which
brought pin access down to about 1 CPU-minute, and the core is 140 um, where detailed routing takes
132 s instead of 334 s.

## Scan bench

Figures in this part are from the scan bench (`signoff sim signoff/thalpix.toml scan`) and the
noise bench at the corner named, on the extracted core with the schematic shaper, discriminator
and trim DAC.

**The noise bench's .noise operating point failed.** With the noise bench's nodesets (the fire
latch cleared and amp at vref) gmin stepping, source stepping and the transient operating point all
failed for the .noise analysis, so `signoff sim signoff/thalpix.toml noise` gave no ENC at any of
the three corners, each run taking 129 to 136 CPU-seconds. At tt and ff_hot the transient of the
same run converged, and at ss_cold its operating point failed as well. The scan bench first found
the chain's operating point in a run of its own and set a nodeset on every node of it for its
.noise run. Once the noise bench tied the shaper's reset open, as the note on the shaper's reset
above says, the scan bench ran the noise bench's own deck instead, in one run.

**The noise source's first level stayed on the sensor.** With the seeded source in series with the
sensor, ngspice took the source's random level at time 0 into the operating point. Once the source
moved on, that level acted as a lasting step of 200 e rms on the input, and sh carried 9 mV rms
20 to 50 ns into each trial against 4.3 mV later. The source is now multiplied by a ramp from 0 over
its first ns, so the operating point sees 0 V, and the spread of sh over the trials rises straight to
its final value by about 100 ns.

**The noiseless trip moved with the time step.** The discriminator's lag decides whether a pulse
that just reaches the threshold trips, and with a largest step of 1 ns the noiseless trip of 2400 e
read 135.80 mV at tt against 136.12 mV with 0.5 ns or 0.25 ns. The scan's own trials barely moved,
because the noise source's 2 ns draws keep their steps short, so the fitted threshold lay 0.24 %
away from a trip that was itself off. Every model run of the bench now keeps to 0.5 ns.

## Range and discharge landing

Figures in this part are from the range, residue and train benches (`signoff sim
signoff/thalpix.toml range`, `signoff sim signoff/core.toml residue`) at the corner named, on the
extracted core unless a schematic run is named. The range bench then had ten hits of each charge
and steps of up to 2 ns; it now has five of each and steps of up to 3 ns, to stay under 2
CPU-minutes a corner. The three redesigns below were drawn and run on
working copies of `circuit/feedback.spice` and `layout/core.py` that were not kept; the circuit in
the repository is the one that the specification was signed off on.

**The discharge fires the latch again at a low threshold.** With the threshold 500 e above rest,
ten 10 ke hits at 250 ns count 20 at ff_hot, and sh rises 404 / 179 / 1394 e above rest after the
discharge pulse at tt / ss_cold / ff_hot. Three causes add up: the shaper's reset switch puts
charge on the shaper's summing node as it opens (16 mV on sh at tt with a still input, in a shaper
run alone), amp is kicked as the discharge ends, and amp then returns slowly from the discharge
pair's balance to the Krummenacher's, which at ff_hot lies 24 mV off because the Krummenacher's
1 nA diode stacks run below saturation there. Not mended: rows `count_large_hit`,
`after_discharge_e`, `baseline_shift` and `baseline_shift_mismatch` stay open with the attempts
below.

**First attempt: the Krummenacher's reference slaved to the discharge pair.** An OTA held the
Krummenacher pair's reference gate where the always-on discharge pair, with its output held
isolated, balanced, so both pairs would land amp at one point. On the schematic sh stayed 2 to
120 e above rest after the discharge at tt and ss_cold. It failed because the isolated output node
swung before each discharge and put its charge on the input as the pulse started, the OTA
carried a memory of each hit on its own bias, the operating point converged only with a nodeset
on the new reference, and on the extracted core the slaved loop rang.

**Second attempt: an always-on discharge OTA steered onto the input.** The discharge pair ran all
the time into an NMOS mirror, and a low-swing NMOS switch (its gate raised only to a diode level a
threshold above the input) joined its output to the input during the pulse, with a keeper
holding the output on the mirror's diode while idle, a half-size dummy on the input, and a
cascode that gave the Krummenacher's sink the Vds of its diode stacks (the Krummenacher then
balanced within 0.6 mV of vref at all three corners on the schematic). On the schematic sh stayed
124 / 157 / 143 e above rest at tt / ff_hot / ss_cold. Drawn, it counted 13 and 11 of 10 at tt:
the switch driver's supply, a diode fed by 0.1 uA, sagged by 100 mV when the driver charged the
gate and the 7 fF between the gate and its inverted drive, the keeper's edge kicked the mirror's
gate by 80 mV, and the mirror's pole, about 8 ns on the drawn node, sat inside the loop, so amp
rang 20 to 30 mV about its rest through the pulse.

**Third attempt: the same steering with a fixed half-tail sink.** The mirror gave way to a sink of
half the tail from a unit diode, so the discharge pair became a Krummenacher pair at fifty times
the current, the keeper held the output on a diode near the input level, the switch level came
from five tail units, the keeper's gate came from a full-swing copy of the switch's drive (on the
low-swing gate itself the NOR's PMOS stayed on and the keeper closed before the switch opened),
and the switch gates kept four tracks from every loud net. In one variant (a 0.2 uA tail and a
replica of the pair holding the sink copy's drain at the tail's level), the pair held on landed
amp 3.0 / 2.9 / 3.8 mV from the Krummenacher's balance at tt / ss_cold / ff_hot. In the range bench it
counted every hit once at tt and ff_hot with sh 128 and 150 e above rest after the discharge, but
at ss_cold each 2400 e hit counted twice (20): the switch, in weak inversion, and the output node
made a pole of about 9 ns (a hand estimate from the drawn node's capacitance) that left amp 22 mV
past its rest in mid-pulse, and the switch's edge at the end left 8 mV on amp. A second dummy on
the output node, a switch level 25 mV higher and a pair a third as wide each kept ss_cold at 20
counts, and amp's level after the discharge (the residue bench's baseline shift at tt) moved
between -22 and +26 mV from one variant to the next, because the charge that the switch and its
couplings leave on the input as the pulse ends, about 0.1 fC, is as large as the 100 e row allows
on sh in total.

**The shaper's reset dummy alone does not close the range.** A half-size dummy switch on the
shaper's summing node, driven the other way, took the shaper's own release bump from 16 to 28 mV
down to 0 to 2 mV in a shaper run alone. With the original discharge and the Krummenacher cascode,
on the schematic, sh still rose 533 / 394 / 889 e above rest at tt / ss_cold / ff_hot and ten
10 ke hits counted 20 at ff_hot, so neither change went in on its own.
