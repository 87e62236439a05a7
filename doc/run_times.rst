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
     - 120
     - 120
     - 651
   * - highrange
     - 9
     - 162
     - 173
     - 1127
   * - clamp
     - 6 (both ranges)
     - 132
     - 138
     - 766
   * - burst
     - 3
     - 392
     - 552
     - 1206
   * - arrival
     - 12
     - 6
     - 6
     - 69
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 32
     - 53
     - 2192
   * - iq
     - 1
     - 99
     - 99
     - 99
   * - loop
     - 12
     - 12
     - 14
     - 130
   * - startup
     - 6
     - 149
     - 149
     - 454
   * - wake
     - 3
     - 12
     - 12
     - 33
   * - rect (hakus_rect.toml)
     - 3
     - 22
     - 23
     - 67

The whole CI run (tests, the drawing, then ``signoff run`` on both configurations) took 1147 s of
wall time against the aim of 1800 s on 8 cores, ``signoff/hakus.toml``'s rows alone 1087 s. The RF
runs of the low-range, high-range and clamp benches stay within their 3-minute budget, the longest
being the high range at ss_0C (173 s). The burst bench does not: it runs the whole macro for up to
9 us of RF until EN has fallen twice, 392 s at tt and 552 s at ss_0C, where the detector's rising
delay of 1.46 us stretches each burst (design notes), and it stands in ``signoff/pending``. The
threshold runs hold their steps to 15 ns (design notes, threshold runs that stop at a trip), 32 s
at tt and up to 53 s elsewhere. The start-up and iq runs took 99 to 149 s, against about 10 s in
earlier runs, after the detector's inverter was starved. The cause was not analysed.
