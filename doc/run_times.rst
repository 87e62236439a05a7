Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit ae6bab7, taken from each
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
     - 284
     - 288
     - 1585
     - 861
   * - highrange
     - 9
     - 353
     - 353
     - 2093
     - 1447
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 420
     - 420
     - 3874
     - 3269
   * - burst
     - 3
     - 856
     - 1430
     - 3037
     - 2345
   * - model
     - 3 (one a corner, four ngspice processes each)
     - 363
     - 363
     - 970
     - 791
   * - arrival
     - 12
     - 12
     - 13
     - 112
     - 106
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 57
     - 57
     - 4188
     - 2752
   * - threshold_slow
     - 90 (30 mismatch samples a corner, 1 mV/us)
     - 60
     - 102
     - 5639
     - -
   * - iq
     - 1
     - 222
     - 222
     - 222
     - 161
   * - iq_armed
     - 1
     - 81
     - 81
     - 81
     - -
   * - loop
     - 12
     - 21
     - 24
     - 256
     - 181
   * - light_feed
     - 6
     - 10
     - 10
     - 42
     - 32
   * - arming
     - 3
     - 4
     - 5
     - 13
     - 14
   * - startup
     - 6
     - 446
     - 446
     - 1324
     - 978
   * - wake
     - 3
     - 14
     - 17
     - 47
     - 38
   * - fill
     - 6
     - 27
     - 27
     - 94
     - -
   * - rect (hakus_rect.toml)
     - 3
     - 29
     - 29
     - 87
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
     - 4
     - 4

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on every
configuration) took 3235 s of wall time, past the aim of 1800 s on 8 cores (2000 s on a30bfa5). The
rows of ``signoff/hakus.toml`` took 2972 s and its two planted faults 153 s more. Against a30bfa5
the time of all runs of each bench of ``signoff/hakus.toml`` changed by -7% (arming) to +84%
(lowrange), on a machine whose speed varied between runs: in the CI run of f4bf76b the same
benches took 29% to 77% longer than on a30bfa5, and here the clamp, burst and high-range benches
took 17 to 25% less than there, with the regulator's two arming sinks resized as their only change. The rows added
since a30bfa5 add the 90 runs of ``threshold_slow_ramp`` (5639 s of run time), the six fill runs
(94 s) and the one ``iq_armed`` run (81 s). The high-range runs (up to 353 s), the clamp runs (up
to 420 s) and the burst runs (856 s at tt, 1430 s at ss_0C) pass the 3-minute budget of an RF run.
These items, and the CI run's wall time, stand in the pending list. The burst bench simulates until
EN has fallen twice: 4.8 us at tt, 8.8 us at ss_0C and 3.6 us at ff_70C.

The model bench runs its three whole-macro transistor runs (the steady states at -17 dBm in the
low range and at -3 dBm in the high range, and the 10 pF charge) beside its block runs, each a
single-threaded ngspice, so its wall time at tt holds about three times that in processor time.
Timed alone at ss_0C, its slowest corner, with the regulator, divider and bias drawn
(``signoff sim signoff/hakus.toml model --corner ss_0C`` on a30bfa5), it took 2 min 25 s of wall
time and 7 min 2 s of processor time, within its budget of 8 minutes a corner on one thread; on
d9d5537, before the fed charge replaced the RF-off ramp, it took 2 min 30 s and 7 min 29 s. The threshold runs hold their steps to 15 ns (design notes, threshold runs
that stop at a trip). The start-up and iq runs took 155 to 313 s, against about 10 s before the
detector's inverter was starved. The cause was not analysed.
