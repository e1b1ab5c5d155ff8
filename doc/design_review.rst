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
     - clk is 10 MHz. The sequencer must hold inj high for about 0.3 us and then low for at least
       1.5 us whatever period is programmed. This rule is written in ``rtl/thalpix_logic.sv``. The
       testmode bench already drives inj this way.
     - testmode bench (row ``testmode_peak_dev_pct``); the sequencer is not built yet
   * - S3
     - The trim code's direction was not fixed, and the code-picking function was never run against
       the circuit. With the wrong sign a pixel 6 mV high ends 12 mV high.
     - major
     - A higher code raises the threshold by about 0.6 mV per LSB. The trim bench picks each
       sample's code with ``calib.scurve.pick_code``, which refuses an LSB that is not positive.
     - trim bench (row ``trim_lsb_mv``), ``tests/test_scurve.py``
