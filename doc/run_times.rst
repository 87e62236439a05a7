Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times
of single runs in the CI run of ``bash .ci/run`` on a clean clone, on 8 cores with eight runs at a
time, taken from each run's deck and log. They are therefore upper bounds of a run alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Longest run at tt (s)
     - Longest run at any corner (s)
     - CPU time of all its runs (s)
   * - lowrange
     - 6
     - 144
     - 144
     - 676
   * - highrange
     - 9
     - 143
     - 172
     - 1012
   * - clamp
     - 3
     - 94
     - 94
     - 223
   * - burst
     - 3
     - 152
     - 154
     - 454
   * - threshold
     - 30 (mismatch samples at tt)
     - 82
     - 82
     - 1478
   * - iq
     - 1
     - 9
     - 9
     - 9
   * - loop
     - 12
     - 4
     - 4
     - 41
   * - startup
     - 6
     - 12
     - 14
     - 41
   * - wake
     - 3
     - 1
     - 2
     - 5

The whole CI run (tests, then ``signoff run signoff/hakus.toml``) took 576 s of wall time and
65 minutes of CPU time, against the aim of 30 minutes on 8 cores. The highrange point at ss_0C
and -9 dBm ran 172 s, the nearest to the 3-minute budget. The threshold runs take 50 to 80 s each
because their steps are held to 20 ns (design notes). A later CI run, with the nominal threshold
runs at all three corners added, took 634 s of wall time and 73 minutes of CPU time. The last one,
with the iq, start-up and wake benches also held to 20 ns steps, took 645 s and 82 minutes.
