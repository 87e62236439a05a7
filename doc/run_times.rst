Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times
of single runs in the CI run of ``bash .ci/run`` on a clean clone, on 8 cores with eight runs at a
time, taken from each run's command and log files. They are therefore upper bounds of a run alone.
Every whole-macro RF run simulates the extracted rectifier core and the other blocks' schematics
with wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Longest run at tt (s)
     - Longest run at any corner (s)
     - Time of all its runs (s)
   * - lowrange
     - 6
     - 138
     - 138
     - 729
   * - highrange
     - 9
     - 180
     - 180
     - 1090
   * - clamp
     - 6 (both ranges)
     - 154
     - 179
     - 856
   * - burst
     - 3
     - 438
     - 620
     - 1391
   * - arrival
     - 12
     - 7
     - 10
     - 78
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 34
     - 53
     - 2570
   * - iq
     - 1
     - 121
     - 121
     - 121
   * - loop
     - 12
     - 16
     - 16
     - 156
   * - startup
     - 6
     - 160
     - 166
     - 506
   * - wake
     - 3
     - 9
     - 13
     - 33
   * - rect (hakus_rect.toml)
     - 3
     - 34
     - 34
     - 92

The whole CI run (tests, the drawing, then ``signoff run`` on both configurations) took 1291 s of
wall time against the aim of 1800 s on 8 cores, ``signoff/hakus.toml``'s rows alone 1207 s. The RF
runs of the low-range, high-range and clamp benches stay within their 3-minute budget, the longest
being the high range at tt (180 s, at the budget) and the clamp at 179 s. Both grew by about a
sixth once the rectifier's stacked devices were widened. The burst bench does not: it runs the
whole macro for up to 9 us of RF until EN has fallen twice, 438 s at tt and 620 s at ss_0C, where
the detector's rising delay of 1.46 us stretches each burst (design notes), and it stands in
``signoff/pending``. The threshold runs hold their steps to 15 ns (design notes, threshold runs
that stop at a trip), 34 s at tt and up to 53 s elsewhere. The start-up and iq runs took 121 to
166 s, against about 10 s in earlier runs, after the detector's inverter was starved. The cause
was not analysed.
