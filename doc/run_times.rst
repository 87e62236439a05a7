Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit fee55ee, on 8 cores with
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
     - 132
     - 134
     - 698
   * - highrange
     - 9
     - 170
     - 170
     - 1112
   * - clamp
     - 6 (both ranges)
     - 176
     - 176
     - 940
   * - burst
     - 3
     - 484
     - 664
     - 1528
   * - model
     - 3 (one a corner, three ngspice processes each)
     - 184
     - 184
     - 520
   * - arrival
     - 12
     - 11
     - 11
     - 87
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 39
     - 57
     - 2651
   * - iq
     - 1
     - 141
     - 141
     - 141
   * - loop
     - 12
     - 14
     - 19
     - 148
   * - startup
     - 6
     - 198
     - 226
     - 659
   * - wake
     - 3
     - 9
     - 9
     - 27
   * - rect (hakus_rect.toml)
     - 3
     - 28
     - 28
     - 78

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on both
configurations) took 1486 s of wall time against the aim of 1800 s on 8 cores, the rows of
``signoff/hakus.toml`` 1263 s and its two planted faults 179 s more. The burst and model benches
stand first in the configuration, since a first run that put them after the threshold samples left
the burst run at ss_0C to the end and took 1815 s. The RF runs of the low-range, high-range and
clamp benches stay within their 3-minute budget, the longest being the clamp at tt (176 s). In the
later CI runs of f4e011a and 38ec749 the high range's -9 dBm run at tt took up to 189 s with the
machine full. Timed alone with ``signoff sim signoff/hakus.toml highrange --corner tt`` (its three
runs at once), it took 168 s. The burst bench does not: it runs the whole macro for up to 9 us of
RF until EN has fallen twice, 484 s at tt and 664 s at ss_0C, where the detector's rising delay
stretches each burst (design notes), and it stands in ``signoff/pending``.

The model bench runs its two whole-macro transistor runs (the steady state at -17 dBm and the
10 pF charge) beside its block runs, each a single-threaded ngspice, so its 184 s at tt hold
about 6 minutes of processor time, within its budget of 8 minutes a corner on one thread
(``signoff sim signoff/hakus.toml model --corner tt`` alone: 2 min 52 s of wall time, 6 min 3 s
of processor time). Its planted fault runs it again at every corner. The threshold runs hold
their steps to 15 ns (design notes, threshold runs that stop at a trip), 39 s at tt and up to
57 s elsewhere. The start-up and iq runs took 141 to 226 s, against about 10 s in earlier runs,
after the detector's inverter was starved. The cause was not analysed.
