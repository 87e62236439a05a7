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
     - 162
     - 162
     - 830
   * - highrange
     - 9
     - 145
     - 160
     - 1017
   * - clamp
     - 6 (both ranges)
     - 118
     - 122
     - 687
   * - burst
     - 3
     - 479
     - 588
     - 1358
   * - arrival
     - 12
     - 7
     - 9
     - 76
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 43
     - 43
     - 2029
   * - iq
     - 1
     - 114
     - 114
     - 114
   * - loop
     - 12
     - 12
     - 14
     - 144
   * - startup
     - 6
     - 156
     - 163
     - 499
   * - wake
     - 3
     - 9
     - 11
     - 30
   * - rect (hakus_rect.toml)
     - 3
     - 31
     - 33
     - 95

The whole CI run (tests, the drawing, then ``signoff run`` on both configurations) took 1189 s of
wall time against the aim of 1800 s on 8 cores, ``signoff/hakus.toml`` alone 1112 s. The RF runs
of the low-range, high-range and clamp benches stay within their 3-minute budget, the longest
being the low range at tt and -17 dBm (162 s). The burst bench does not: it runs the whole macro
for up to 9 us of RF until EN has fallen twice, 479 s at tt and 588 s at ss_0C, where the
detector's rising delay of 1.46 us stretches each burst (design notes), and it stands in
``signoff/pending``. The start-up and iq runs took 114 to 163 s, against about 10 s in earlier
runs, after the detector's inverter was starved. The cause was not analysed.
