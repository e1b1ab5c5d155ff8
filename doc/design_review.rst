Design review
=============

The channel plan was reviewed twice before and during the first circuit work. Each finding below
was worked as a concrete case. The table keeps the failing case, how serious it is, what was done
and which bench or test now shows it. Benches are the decks in ``benches/`` run by
``signoff run signoff/thalpix.toml`` or ``signoff sim signoff/thalpix.toml BENCH``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the input starts at 0 V and its only DC path was the nA Krummenacher, so the
       CSA took 85 to 170 us to start, against the 100 us start-up row.
     - blocker
     - ``rst`` closes a reset switch across Cf, so the CSA starts as a follower of its own input.
       The benches hold ``rst`` for 2 us after the supply ramp.
     - power bench, rows ``startup`` and ``power``
   * - R2
     - A 1 uA discharge tail made an underdamped second loop (27 to 39 degrees) that left
       about 1300 e of opposite charge on Cf.
     - blocker
     - The follower takes the shaper's input off amp. The discharge pair has a 0.2 uA tail with a
       fixed half-tail sink, which gives the transconductance of a 0.1 uA mirrored pair (1.5 uS,
       tau_d about 5.5 ns). The pulse lasts about 42 ns, at least 6.6 tau_d.
     - loop bench (``discharge_pm``), train bench (amp residue before each hit), ``pileup``
   * - R3
     - R1 of the shaper loaded the one-branch CSA, so its in-band loop gain was only 2 to 4 and
       the gain fell 8 to 21 % below the plan's figure.
     - major
     - An NMOS source follower drives the shaper.
     - pulse bench (CSA step against Q/Cf), ``gain``
   * - R4
     - rhigh moves by -2300 ppm/K, so tau reaches 37 ns at ss_cold and a fixed delay started the
       discharge before the shaper peak.
     - major
     - The delay current comes from a V/R reference in rhigh and the delay is sized for 5 ns after
       the peak at ss_cold. A MOS transconductor for Rf2 proved linear over only about 70 mV, so
       Rf2 is 1.17 MOhm of rhigh, with C1 and Cf2 doubled to keep the charge gain at 10.
     - pulse bench (discharge start minus peak time)
   * - R5
     - About 64 circuit runs at 5 CPU-minutes each did not fit the CI time.
     - major
     - Every run stays under 3 CPU-minutes and a trim sample under 1 CPU-minute.
     - every bench prints its CPU time
   * - R6
     - A 10 ke linear range does not fit 1.08 V.
     - minor
     - The shaper is placed for 5 ke at ss_cold.
     - pulse bench (5 ke peak against twice the 2400 e peak)
   * - R7
     - Sub-threshold hits of 1150 e every 250 ns bring 0.74 nA, more than a 0.5 nA Krummenacher
       sink, and amp walks to its floor.
     - minor
     - Ikrum is 2 nA (1 nA sink).
     - train bench (amp's lowest level over 20 sub-threshold pulses)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The counter was clocked by the raw discriminator output. Near threshold, noise can make
       hit rise, fall and rise again before the discharge, so one photon counts twice. A very short
       hit pulse can also clock only part of the 12 flip-flops.
     - major
     - The fire latch output ``fired`` leaves the core and clocks the counter. The latch gives one
       full-width edge per sequence. ``hit`` is still counted by ``measure/edges.py``.
     - chatter bench (row ``one_edge_per_hit``: a fire input that chatters gives one ``fired`` edge)
   * - S2
     - The plan set neither the clk frequency nor how long inj stays high. A 10 ns inj pulse takes
       the charge back before the shaper peaks (gain reads 27 % low), and a 50 % duty cycle at 2 us
       leaves 1 us for recovery (about 50 e error on the next injection).
     - major
     - clk is 10 MHz. The sequencer holds inj high for 3 cycles (0.3 us) and then low for at least
       15 (1.5 us) whatever period is programmed, so a shorter period is stretched to 18 cycles. The
       testmode bench fires its injections from the sequencer.
     - logic bench (row ``logic_failures``), testmode bench (row ``testmode_peak_dev_pct``)
   * - S3
     - The trim code's direction was not fixed, and the code-picking function was never run against
       the circuit. With the wrong sign a pixel 6 mV high ends 12 mV high.
     - major
     - A higher code raises the threshold by about 0.6 mV per LSB. The trim bench picks each
       sample's code with ``benches.trim.pick_code``, which refuses an LSB that is not positive.
     - trim bench (row ``trim_lsb_mv``), ``tests/test_trim.py``

Third review
------------

The third review read the first channel's sign-off run against the specification before the core
was drawn. C1 to C4 were repaired with the drawn core, and C5 to C7 with the model, calibration
and sequencer work that followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``tests/test_logic.py::test_probe_sees_missing_vvp`` hung ngspice in some runs. With a
       missing vvp, Icarus' bridge in ngspice deadlocks at random (both threads wait on a
       condition), so the case passed or hung by chance.
     - blocker
     - The probe runner refuses a missing vvp before ngspice starts, as signoff refuses it in the
       benches. What the case guarded, that outputs stuck at a known 0 do not read as a zero
       count, is now shown with a planted patch (``tests/faults/cosim_outputs_stuck.patch``) whose
       co-simulation drives 0 from time 0: the probe reads ``cosim_alive = 0``.
     - ``tests/test_logic.py``, ten runs in a row with no hang
   * - C2
     - At tt the CSA's PMOS load gave 41.7 e of the 70.6 e, more than the input device.
     - major
     - The load is 12/4 um at gm/ID 6 instead of 8/1 um at 9.5, the lowest gm that the headroom
       above amp allows at ss_cold. Degeneration with rppd gave 2 e less but made the operating
       point fail at ss_cold. The noise bench prints the five largest contributors in e rms.
       On the extracted core the load gives 38.8 e and the input device 46.4 e of 72.9 e at tt,
       because the drawn input node carries 28 fF of wiring. The aim of about 60 e is not met.
     - noise bench (``noise_*_e`` figures), rows ``enc`` and ``enc_typ``
   * - C3
     - A 5 ke hit peaked 18.6 % below the scaled 2400 e peak at ff_hot.
     - major
     - Simulation showed that the follower was not the cause: a sink of 3 uA instead of 1.45 uA
       left the error at 20 %. The shaper's summing node moved by 35 mV on that hit, where R1 is
       lowest, and the weak-inversion input pair compressed it. The shaper runs at twice the
       current (6.8 uA tail, 4 uA folding sources), which doubles its loop gain.
     - pulse bench, project row ``linearity_5ke`` (at most 5 % either way, every corner)
   * - C4
     - Only the trim bench drew mismatch, while matching decides whether amp keeps its range.
     - major
     - A short mismatch bench counts 5 hits after an isolated pulse and a short sub-threshold
       flood, in 10 fixed-seed samples at ff_hot, and prints the baseline shift.
     - mismatch bench, project row ``count_mismatch``
   * - C5
     - Once the discharge restores amp, the shaper swings 75 to 100 % of the pulse below rest,
       80 to 130 ns after the hit, so the 125 ns train is untested where it matters most.
     - major
     - The undershoot is the shaper differentiating amp's fast return. An NMOS switch across
       the shaper's feedback, driven by ``dis_ctl``, now holds Cf2 empty while the discharge
       pulls amp back. In ``make pairs`` (extracted core) the isolated pulse's deepest swing below
       rest went from 100.8 / 80.7 / 69.1 % to 9.5 / 19.8 / 12.1 % at tt / ss_cold / ff_hot, and
       at ss_cold the shaper sits 5 mV below rest 125 ns after the hit instead of 109 mV. The
       shortest spacing at which both hits of a pair count went from 125 / 150 / 100 ns to
       125 / 125 / 100 ns. A hit that comes while the discharge runs is still lost, so pairs under
       100 ns count once. The same switch mended the test-mode double count at ff, 1.08 V and 70 C.
     - ``make pairs`` (``doc/pairs.md``), stretch rows ``count_125ns`` and ``count_125ns_corners``
   * - C6
     - Trim codes are picked at 27 C and never checked at 0 C and 70 C.
     - minor
     - Each trim sample runs its trim code again at 0 C and 70 C in the same ngspice run, so with
       the same mismatch, and converts the thresholds at its 27 C gain. A gain pulse at each
       temperature would take the sample over its minute.
     - trim bench, stretch rows ``thr_spread_after_0c`` and ``thr_spread_after_70c``
   * - C7
     - The 12-line counter readout is copied into the train, train125 and testmode benches, and
       now into the mismatch bench too.
     - minor
     - The four benches write the 12 bits at 8 ns and at the end to ``counter.txt``, and
       ``measure/counter.py`` prints ``count``, ``unknown_bits`` and ``cosim_alive`` (and
       ``count_error`` in test mode) as their post script, with the deck's old rule for an unknown bit.
     - ``tests/test_counter.py``, which also runs the benches' shared readout lines in ngspice,
       and the four benches at tt (``signoff sim``, mismatch with 10 samples), which count 20, 20,
       4 of 4 and 5 as before

Fourth review: range and count rate
-----------------------------------

The fourth review ran the signed-off channel away from its one sign-off point, at a threshold just
above the noise, with large hits and at random arrival times. D1 to D7 are its findings; V1 to V4
are the findings on the plan of that work, made before it started (Review of the range and
drawn-channel work, in the shared design review).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the threshold about 435 e above rest, 20 hits of 2400 e at 250 ns counted 21 at
       ff_hot, and 20 hits of 8 ke counted 35: each discharge left a bump on sh that fired the
       latch again. In the range bench, ten 10 ke hits count 20 at ff_hot and sh rises 404 / 179 /
       1394 e above rest after the discharge at tt / ss_cold / ff_hot.
     - blocker
     - Not mended. Three redesigns of the discharge were drawn and run: the Krummenacher's
       reference slaved to the discharge pair, an always-on pair with a mirror steered onto the
       input by a low-swing switch, and the same with a fixed half-tail sink. The last counted every
       hit once at tt and ff_hot (sh 128 and 150 e above rest) and each 2400 e hit twice at
       ss_cold, so none went in. The design failures (Range and discharge landing) give each
       attempt and why it failed.
     - range bench, rows ``count_low_threshold`` (met), ``count_large_hit`` and
       ``after_discharge_e`` (both open)
   * - D2
     - The discharge lands amp off the Krummenacher's balance: the train bench's baseline shift
       is -8.8 / -5.6 / -28 mV at tt / ss_cold / ff_hot and -29.7 mV at the ff_hot_wcs crossing.
     - major
     - Not mended, with D1. The cascode that gives the Krummenacher's sink stack the Vds of its
       diode stacks took the Krummenacher's own ff_hot offset from 24 mV to 0.6 mV on the
       schematic, but went in only with the redesigns above.
     - train bench, row ``baseline_shift``; mismatch bench, row ``baseline_shift_mismatch``
       (both open); the crossings' open item
   * - D4
     - The 125 ns train at ss_cold counts 14 of 20.
     - minor
     - Not tried: the fix was to follow the bump's removal, which did not land.
     - train125 bench, stretch row ``count_125ns_corners`` (open)
   * - D5
     - ``latch_probe`` lived in ``benches/trim.py``, and ``model/`` and ``calib/`` imported it
       from there; ``measure/scan.py`` imported ``model/spice.py``.
     - minor
     - Probe naming moved to ``measure/netlist.py``, which fails on a netlist with no latch node
       or with both forms; the trim code choice stays in ``benches/trim.py``, and
       ``measure/scan.py`` reads the noise figures through ``measure/spicelog.py``.
     - ``tests/test_netlist.py``, ``tests/test_trim.py``
   * - D6
     - The S-curve fit refused a clean 12-point scan at steps near one sigma with 50 trials,
       because its reweighting did not settle.
     - minor
     - A fit whose reweighting does not settle goes to the maximum of the likelihood that the
       reweighting solves. Fourteen generated coarse scans were added; two, with only two points
       in the transition, are still refused and stay in as listed misses.
     - ``tests/test_scurve.py`` (``tests/cases/scurves/``)
   * - D7
     - With the shaper's reset open, the noise bench's peak window spanned the discharge's swing:
       ENC 62.4 instead of 78.8 e at the ff_hot_wcs crossing (extracted core).
     - major
     - The peak is taken before the discharge starts.
     - noise bench, ``doc/crossings.md``
   * - V1
     - A count-rate row of at least 70 % counted at 4 Mcps would compare one seeded train with a
       mean, and the seed, not the circuit, would decide it.
     - major
     - The rate bench counts the same 40 seeded arrivals with an ideal non-paralysable counter of
       125 ns, and the row is the channel's counts less the ideal counts.
     - rate bench, rows ``rate_margin`` and ``rate_spurious``
   * - V2
     - A slower channel meets the range rows: a longer shaper reset cut the bump but lost the
       125 ns pair at ss_cold.
     - major
     - The circuit was not changed, so no spacing of ``make pairs`` moved. A change to the
       discharge or the shaper's reset must be followed by ``make pairs``.
     - ``make pairs`` (its table in the datasheet), stretch rows ``count_125ns`` and
       ``count_125ns_corners``
   * - V3
     - Transient runs are noiseless, so a 250 e bump passes the 500 e count rows while noise at
       ff_hot would fire the latch again after about 1 % of hits.
     - major
     - The excursion of sh above rest after every hit, 2400 e and 10 ke, is held to 100 e.
     - range bench, row ``after_discharge_e`` (open)
   * - V4
     - Two independent pairs differ by about 7 mV sigma from pixel to pixel, so a size change that
       cancels the nominal offset still shifts each pixel's baseline.
     - major
     - The 5 mV bound holds in each of the 10 ff_hot mismatch samples.
     - mismatch bench, row ``baseline_shift_mismatch`` (open)
