Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit dcfe58c, on 8 cores with
eight runs at a time (ten while the model bench runs), taken from each run's files. They are
therefore upper bounds of a run alone. Every whole-macro RF run simulates the extracted rectifier
core and the other blocks' schematics with wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Longest run at tt (s)
     - Longest run at any corner (s)
     - Time of all its runs (s)
   * - lowrange
     - 6
     - 117
     - 117
     - 638
   * - highrange
     - 9
     - 156
     - 156
     - 1102
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 251
     - 254
     - 2235
   * - burst
     - 3
     - 481
     - 707
     - 1489
   * - model
     - 3 (one a corner, three ngspice processes each)
     - 150
     - 152
     - 433
   * - arrival
     - 12
     - 7
     - 7
     - 72
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 42
     - 54
     - 2159
   * - iq
     - 1
     - 101
     - 101
     - 101
   * - loop
     - 12
     - 9
     - 10
     - 113
   * - light_feed
     - 6
     - 6
     - 6
     - 23
   * - arming
     - 3
     - 3
     - 3
     - 8
   * - startup
     - 6
     - 160
     - 178
     - 517
   * - wake
     - 3
     - 9
     - 10
     - 28
   * - rect (hakus_rect.toml)
     - 3
     - 22
     - 23
     - 67

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on both
configurations) took 1401 s of wall time against the aim of 1800 s on 8 cores, the rows of
``signoff/hakus.toml`` 1224 s and its two planted faults 140 s more. The burst and model benches
stand first in the configuration, since a first run that put them after the threshold samples left
the burst run at ss_0C to the end and took 1815 s. The low-range and high-range runs and the clamp
runs from 1.20 V stay within their 3-minute budget, the longest being the high range at tt
(156 s). The clamp runs from 0.86 and 1.05 V do not: a store preset below the arming window needs
2.2 us of RF to pass the set point, and those runs took 233 to 254 s. The burst bench does not
either: it runs the whole macro for up to 9 us of RF until EN has fallen twice, 481 s at tt and
707 s at ss_0C, where the detector's rising delay stretches each burst (design notes). Both stand
in ``signoff/pending``.

The model bench runs its two whole-macro transistor runs (the steady state at -17 dBm and the
10 pF charge) beside its block runs, each a single-threaded ngspice, so its 150 s at tt hold about
three times that in processor time. Timed alone before the regulator was rebuilt
(``signoff sim signoff/hakus.toml model --corner tt``: 2 min 52 s of wall time, 6 min 3 s of
processor time), it stayed within its budget of 8 minutes a corner on one thread. Its planted
fault runs it again at every corner. The threshold runs hold their steps to 15 ns (design notes,
threshold runs that stop at a trip), 42 s at tt and up to 54 s elsewhere. The start-up and iq
runs took 101 to 178 s, against about 10 s before the detector's inverter was starved. The cause
was not analysed.
