Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit f4bf76b, taken from each
run's files (first to last file written), beside the time of all its runs in the CI run of
a30bfa5. The run had 8 cores and eight runs at a time, and more processes while the model bench
ran, since each of its runs starts four. The times are therefore upper
bounds of a run alone. Every whole-macro run simulates the extracted rectifier core, regulator,
divider and bias, and the detector's and switch's schematics with wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Longest run at tt (s)
     - Longest run at any corner (s)
     - Time of all its runs (s)
     - The same on a30bfa5 (s)
   * - lowrange
     - 6
     - 248
     - 252
     - 1361
     - 861
   * - highrange
     - 9
     - 338
     - 367
     - 2564
     - 1447
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 598
     - 598
     - 5191
     - 3269
   * - burst
     - 3
     - 1083
     - 1735
     - 3653
     - 2345
   * - model
     - 3 (one a corner, four ngspice processes each)
     - 396
     - 409
     - 1157
     - 791
   * - arrival
     - 12
     - 14
     - 15
     - 147
     - 106
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 57
     - 57
     - 4275
     - 2752
   * - threshold_slow
     - 90 (30 mismatch samples a corner, 1 mV/us)
     - 65
     - 65
     - 5088
     - -
   * - iq
     - 1
     - 264
     - 264
     - 264
     - 161
   * - loop
     - 12
     - 25
     - 25
     - 282
     - 181
   * - light_feed
     - 6
     - 13
     - 13
     - 54
     - 32
   * - arming
     - 3
     - 6
     - 7
     - 19
     - 14
   * - startup
     - 6
     - 480
     - 532
     - 1519
     - 978
   * - wake
     - 3
     - 17
     - 17
     - 49
     - 38
   * - fill
     - 6
     - 27
     - 27
     - 98
     - -
   * - rect (hakus_rect.toml)
     - 3
     - 25
     - 30
     - 84
     - 64
   * - reg (hakus_reg.toml)
     - 3
     - 2
     - 2
     - 6
     - 4
   * - div (hakus_div.toml)
     - 3
     - under 1
     - under 1
     - 1
     - 1
   * - bias (hakus_bias.toml)
     - 6
     - 1
     - 1
     - 5
     - 4

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on every
configuration) took 3519 s of wall time, past the aim of 1800 s on 8 cores (2000 s on a30bfa5). The
rows of ``signoff/hakus.toml`` took 3241 s and its two planted faults 168 s more. Every bench of
``signoff/hakus.toml`` took 29% (wake) to 77% (highrange) longer than on a30bfa5 in the time of all
its runs. The loop and arming benches, whose netlists did not change, took 56% and 36% longer, and
the other whole-macro benches differ from a30bfa5 only in the detector's three added devices and two
tap switches driven from another node, so the machine ran slower than in that run. The new rows add
the 90 runs of ``threshold_slow_ramp`` (5088 s of run time) and the six fill runs (98 s). The
high-range runs (up to 367 s), the clamp runs (up to 598 s) and the burst runs (1083 s at tt, 1735 s
at ss_0C) pass the 3-minute budget of an RF run. These items, and the CI run's wall time, stand in
the pending list. The burst bench simulates until EN has fallen twice, and its simulated length
moved from 5.2 to 4.8 us at tt and from 3.2 to 3.6 us at ff_70C against the CI run of 58a4779,
before the tap switches followed the first inverter, and stayed at 9 us at ss_0C.

The model bench runs its three whole-macro transistor runs (the steady states at -17 dBm in the
low range and at -3 dBm in the high range, and the 10 pF charge) beside its block runs, each a
single-threaded ngspice, so its wall time at tt holds about three times that in processor time.
Timed alone at ss_0C, its slowest corner, with the regulator, divider and bias drawn
(``signoff sim signoff/hakus.toml model --corner ss_0C`` on a30bfa5), it took 2 min 25 s of wall
time and 7 min 2 s of processor time, within its budget of 8 minutes a corner on one thread; on
d9d5537, before the fed charge replaced the RF-off ramp, it took 2 min 30 s and 7 min 29 s. The threshold runs hold their steps to 15 ns (design notes, threshold runs
that stop at a trip). The start-up and iq runs took 155 to 313 s, against about 10 s before the
detector's inverter was starved. The cause was not analysed.
