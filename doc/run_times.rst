Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit 79ce972, taken from each
run's files. The run had 8 cores and eight runs at a time, and more processes while the model
bench ran, since each of its runs starts four. The times are therefore upper bounds of a run
alone. Every whole-macro RF run simulates the extracted rectifier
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
     - 120
     - 120
     - 649
   * - highrange
     - 9
     - 161
     - 162
     - 1167
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 279
     - 279
     - 2351
   * - burst
     - 3
     - 537
     - 754
     - 1631
   * - model
     - 3 (one a corner, four ngspice processes each)
     - 169
     - 195
     - 516
   * - arrival
     - 12
     - 7
     - 7
     - 74
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 43
     - 57
     - 2320
   * - iq
     - 1
     - 114
     - 114
     - 114
   * - loop
     - 12
     - 11
     - 12
     - 130
   * - light_feed
     - 6
     - 7
     - 7
     - 27
   * - arming
     - 3
     - 3
     - 3
     - 8
   * - startup
     - 6
     - 234
     - 234
     - 680
   * - wake
     - 3
     - 9
     - 9
     - 27
   * - rect (hakus_rect.toml)
     - 3
     - 22
     - 23
     - 67

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on both
configurations) took 1444 s of wall time against the aim of 1800 s on 8 cores, the rows of
``signoff/hakus.toml`` 1302 s and its two planted faults 98 s more. The burst and model benches
stand first in the configuration, since a first run that put them after the threshold samples left
the burst run at ss_0C to the end and took 1815 s. The low-range and high-range runs and the clamp
runs from 1.20 V stay within their 3-minute budget, the longest being the high range at tt
(161 s). The clamp runs from 0.86 and 1.05 V do not: a store preset below the arming window needs
2.2 us of RF to pass the set point, and those runs took 242 to 279 s. The burst bench does not
either: it runs the whole macro for up to 9 us of RF until EN has fallen twice, 537 s at tt and
754 s at ss_0C, where the detector's rising delay stretches each burst (design notes). Both are
known issues (README).

The model bench runs its three whole-macro transistor runs (the steady states at -17 dBm in the
low range and at -3 dBm in the high range, and the 10 pF charge) beside its block runs, each a
single-threaded ngspice, so its 169 s at tt hold about three times that in processor time. Timed
alone at its slowest corner (``signoff sim signoff/hakus.toml model --corner ss_0C`` on 79ce972:
2 min 4 s of wall time, 6 min 40 s of processor time), it stays within its budget of 8 minutes a
corner on one thread. The regulator's planted fault now runs the iq bench instead of the model
bench, so the faults took 98 s against 140 s before. The threshold runs hold their steps to 15 ns (design notes,
threshold runs that stop at a trip), 43 s at tt and up to 57 s elsewhere. The start-up and iq
runs took 114 to 234 s, against about 10 s before the detector's inverter was starved. The cause
was not analysed.
