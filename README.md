# thalpix

thalpix is one photon-counting pixel channel for a hybrid X-ray readout chip in IHP SG13G2, on a
single 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). A silicon sensor of 100 fF brings holes to the
input. A charge amplifier with Krummenacher feedback integrates them, a CR-RC shaper filters the
step, a discriminator with a 6-bit trim DAC compares the pulse with a global threshold, and a 12-bit
counter counts the photons. Once the shaper has peaked, an active feedback discharge pulls the
amplifier back to its baseline, so the Krummenacher current stays at 2 nA for low noise while hits
arrive every 250 ns. A 4.8 fF injector lets a tester take S-curves of every pixel.

```
 sensor 100 fF -+-> in -> CSA -> amp = fb -> Cf | Krummenacher | discharge pair <= dis <- dis_ctl <- latch + starved delay <- hit
                |          '-> follower -> out -> CR-RC shaper -> sh -> disc + ----> hit
                |                                                  vth -> disc - ,-> fire latch -> fired -> counter -> count[11:0]
                '- injector 4.8 fF <- inj              trim DAC (6 bit) -> disc load
 core: CSA, follower, feedback, discharge control, injector      = break points joined in the channel
```

Every analog block is a hand-written SPICE subcircuit in `circuit/` on the kit's devices, sized from
the gm/ID tables in `sizing/tables/` (made by `sizing/gmid.py`). The counter is SystemVerilog in
`rtl/` and runs inside the ngspice benches through d_cosim and Icarus. It is clocked by the fire
latch output `fired`, which gives exactly one full-width edge for each discharge sequence.

## Results

All figures come from the schematic (no layout is drawn yet) with estimated wire loads, from
`signoff run signoff/thalpix.toml` (benches in `benches/`), at tt (1.2 V, 27 C), ss_cold (1.08 V,
0 C, slow passives) and ff_hot (1.32 V, 70 C, fast passives). ENC is an estimate from .noise at
the shaper output over the charge gain.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| ENC with 100 fF (e rms) | 150 max, 90 stretch at tt | 70.6 | 65.7 | 85.0 | noise |
| Charge gain at the shaper peak (uV/e) | 40 min | 57.4 | 55.8 | 53.5 | pulse |
| 20 pulses of 2400 e at 250 ns, counted | 20 | 20 | 20 | 20 | train |
| Largest peak deviation in that train (%) | 5 max | 0.42 | 0.10 | 1.76 | train |
| 20 pulses at 125 ns, counted (stretch) | 20 | 20 | | | train125 |
| Test mode, injections less counts | 0 | 0 | 0 | 0 | testmode |
| CSA loop phase margin (deg) | 55 min | 91.5 | 91.7 | 92.4 | loop |
| CSA loop margin, discharge on (deg) | 55 min | 68.0 | 71.7 | 65.7 | loop |
| Shaper loop margin (deg) | 55 min | 89.6 | 109.3 | 66.8 | loop |
| Start-up from the supply ramp (us) | 100 max | 7.3 | 7.7 | 7.7 | power |
| Idle power (uW) | 40 max at tt | 24.1 | 21.3 | 27.2 | power |
| 5 ke peak against the 2400 e peak scaled (%) | linear to 5 ke at ss_cold | -0.3 | -1.4 | -18.6 | pulse |
| Threshold dispersion after trim (e rms, 30 samples) | 40 max | 9.9 | | | trim |
| Threshold dispersion before trim (e rms, reported) | | 80 | | | trim |

The trim rows come from the 30 fixed-seed mismatch samples of the same run, at tt. In the train,
amp's level before a hit changes by at most 0.03 mV from one hit to the next at ff_hot, so no charge
piles up on Cf. After the first discharge amp does rest at the discharge pair's balance, which at
ff_hot lies 15 mV below the Krummenacher's (1 mV at tt, 2.5 mV above it at ss_cold) because the two
pairs' offsets differ. That step comes once, after the first hit, and the peaks of the train still
lie within 1.8 % of the isolated pulse's.

The 5 ke row is no row of the specification. The plan asks for it at ss_cold, and at ff_hot the
shaper's input pair leaves its linear range. The crossing runs (`make crossings`, schematic) show
the same loss with fast transistors and fast passives at 1.08 V (-14 % at 0 C, -18 % at 70 C), and
-4.7 % with fast transistors and slow passives. Their table is `doc/crossings.md`.

The model, the S-curve fit, the test sequencer, the logic flow and the layout are not
built yet, so their rows are open. `signoff/pending` lists every open item with its reason.

## Running it

The main job runs the 20-pulse train at tt, prints its count and writes `doc/plots/train_tt.png`:

    make train

The tests build the counter from source, run pytest, and run the sign-off on every configuration in
`signoff/`:

    make check

Before the corners count as closed, every block's shortest bench runs once at the five crossings of
the specification's ranges that the locked corners leave out. The first run took 33 CPU-minutes
(12 minutes, three simulations at a time), and CI does not start them. They end by rewriting
`doc/crossings.md`:

    make crossings

`.ci/run` installs the Python packages of `requirements.txt` and runs `make check`. Both commands
need ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff`
command, which is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`, which CI accepts.

![Train bench at tt](doc/plots/train_tt.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | csa, feedback, dischargectl, injector, core, shaper, disc, trimdac, channel |
| `benches/` | ngspice decks, the test fixture and bias periphery, the trim search |
| `sizing/` | gm/ID sweep and its tables |
| `measure/` | edge count, loop gain and CPU time read from bench output |
| `calib/` | trim code choice |
| `rtl/`, `verif/` | counter logic, its d_cosim wrapper and Icarus testbench |
| `signoff/` | sign-off configuration, locked limits, open items |
| `crossings/` | crossing corners and the script that writes their table |
| `doc/` | design review, design failures, plots |
