Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit 8d8daac, taken from each
run's files, beside the time of all its runs in the CI run of 79ce972, before the regulator,
divider and bias were drawn. The run had 8 cores and eight runs at a time, and more processes
while the model bench ran, since each of its runs starts four. The times are therefore upper
bounds of a run alone. Every whole-macro run simulates the extracted rectifier core, regulator,
divider and bias, and the detector's and switch's schematics with wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Longest run at tt (s)
     - Longest run at any corner (s)
     - Time of all its runs (s)
     - The same on 79ce972 (s)
   * - lowrange
     - 6
     - 180
     - 183
     - 992
     - 649
   * - highrange
     - 9
     - 235
     - 235
     - 1633
     - 1167
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 395
     - 395
     - 3418
     - 2351
   * - burst
     - 3
     - 733
     - 1102
     - 2340
     - 1631
   * - model
     - 3 (one a corner, four ngspice processes each)
     - 244
     - 254
     - 730
     - 516
   * - arrival
     - 12
     - 14
     - 14
     - 129
     - 74
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 33
     - 33
     - 2827
     - 2320
   * - iq
     - 1
     - 155
     - 155
     - 155
     - 114
   * - loop
     - 12
     - 16
     - 18
     - 194
     - 130
   * - light_feed
     - 6
     - 12
     - 12
     - 43
     - 27
   * - arming
     - 3
     - 6
     - 6
     - 15
     - 8
   * - startup
     - 6
     - 303
     - 313
     - 946
     - 680
   * - wake
     - 3
     - 13
     - 13
     - 39
     - 27
   * - rect (hakus_rect.toml)
     - 3
     - 22
     - 23
     - 67
     - 67
   * - reg (hakus_reg.toml)
     - 3
     - 1
     - 1
     - 4
     - -
   * - div (hakus_div.toml)
     - 3
     - 1
     - 1
     - 1
     - -
   * - bias (hakus_bias.toml)
     - 6
     - 1
     - 1
     - 4
     - -

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on every
configuration) took 2057 s of wall time, past the aim of 1800 s on 8 cores (1444 s on 79ce972).
The rows of ``signoff/hakus.toml`` took 1833 s and its two planted faults 138 s more, and the four
block configurations together about a minute. Every whole-macro bench grew, by 22% (threshold)
to 53% (low range) in the time of all its runs. The drawn blocks bring their extracted nodes and
capacitors into every run: the divider 77 resistor units and 181 unit capacitors in place of six
plates, the regulator and the bias their wiring capacitance. The divider's resistor bodies first
doubled the threshold runs (design notes), which ``rshunt=1e13`` undid, and what remains is the
larger netlist. The low-range runs (183 s at ss_0C) and the high-range runs (235 s at tt) now pass
the 3-minute budget of an RF run, beside the clamp runs from 0.86 and 1.05 V (up to 395 s) and the
burst runs (733 s at tt, 1102 s at ss_0C), which passed it before. All four items, and the CI
run's wall time, stand in the pending list.

The model bench runs its three whole-macro transistor runs (the steady states at -17 dBm in the
low range and at -3 dBm in the high range, and the 10 pF charge) beside its block runs, each a
single-threaded ngspice, so its 244 s at tt hold about three times that in processor time. It
was not timed alone on the drawn blocks. On 79ce972 it took 2 min 4 s of wall time and 6 min
40 s of processor time alone at ss_0C, its slowest corner, within its budget of 8 minutes a
corner on one thread. The threshold runs hold their steps to 15 ns (design notes, threshold runs
that stop at a trip). The start-up and iq runs took 155 to 313 s, against about 10 s before the
detector's inverter was starved. The cause was not analysed.
