Run times
=========

Each RF run must finish within 3 minutes on one thread. Every ngspice run is single-threaded
(``num_threads=1``), and ``signoff run`` starts several at once. The times below are wall times of
single runs in the CI run of ``bash .ci/run`` on a clean clone of commit a30bfa5, taken from each
run's files (first to last file written), beside the time of all its runs in the CI run of 79ce972, before the regulator,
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
     - 155
     - 157
     - 861
     - 649
   * - highrange
     - 9
     - 202
     - 210
     - 1447
     - 1167
   * - clamp
     - 12 (both ranges, and from 0.86 and 1.05 V)
     - 380
     - 380
     - 3269
     - 2351
   * - burst
     - 3
     - 713
     - 1111
     - 2345
     - 1631
   * - model
     - 3 (one a corner, four ngspice processes each)
     - 287
     - 287
     - 791
     - 516
   * - arrival
     - 12
     - 11
     - 11
     - 106
     - 74
   * - threshold
     - 90 (30 mismatch samples a corner) and 3 nominal
     - 33
     - 35
     - 2752
     - 2320
   * - iq
     - 1
     - 161
     - 161
     - 161
     - 114
   * - loop
     - 12
     - 16
     - 16
     - 181
     - 130
   * - light_feed
     - 6
     - 9
     - 9
     - 32
     - 27
   * - arming
     - 3
     - 5
     - 5
     - 14
     - 8
   * - startup
     - 6
     - 321
     - 333
     - 978
     - 680
   * - wake
     - 3
     - 12
     - 13
     - 38
     - 27
   * - rect (hakus_rect.toml)
     - 3
     - 22
     - 22
     - 64
     - 67
   * - reg (hakus_reg.toml)
     - 3
     - 1
     - 2
     - 4
     - -
   * - div (hakus_div.toml)
     - 3
     - under 1
     - under 1
     - 1
     - -
   * - bias (hakus_bias.toml)
     - 6
     - 1
     - 1
     - 4
     - -

The whole CI run (tests, the drawing, the model's compilation, then ``signoff run`` on every
configuration) took 2000 s of wall time, past the aim of 1800 s on 8 cores (1444 s on 79ce972).
The rows of ``signoff/hakus.toml`` took 1790 s and its two planted faults 125 s more, and the four
block configurations together about a minute. Every whole-macro bench grew, by 19% (threshold) to
53% (model) in the time of all its runs. The drawn blocks bring their extracted nodes and
capacitors into every run: the divider 77 resistor units and 181 unit capacitors in place of six
plates, the regulator and the bias their wiring capacitance. The divider's resistor bodies first
doubled the threshold runs (design notes), which ``rshunt=1e13`` undid, and what remains is the
larger netlist. The high-range runs (210 s at ff_70C) now pass the 3-minute budget of an RF run,
beside the clamp runs from 0.86 and 1.05 V (up to 380 s) and the burst runs (713 s at tt, 1111 s
at ss_0C), which passed it before. These items, and the CI run's wall time, stand in the pending
list. The low-range runs took up to 157 s, against 183 s in the CI run of 8d8daac on the same
netlists on a machine started anew, so a run's time moves by some 15% from one CI run to the next,
and a run near its budget may pass it in the next.

The model bench runs its three whole-macro transistor runs (the steady states at -17 dBm in the
low range and at -3 dBm in the high range, and the 10 pF charge) beside its block runs, each a
single-threaded ngspice, so its wall time at tt holds about three times that in processor time.
Timed alone at ss_0C, its slowest corner, with the regulator, divider and bias drawn
(``signoff sim signoff/hakus.toml model --corner ss_0C`` on a30bfa5), it took 2 min 25 s of wall
time and 7 min 2 s of processor time, within its budget of 8 minutes a corner on one thread; on
d9d5537, before the fed charge replaced the RF-off ramp, it took 2 min 30 s and 7 min 29 s. The threshold runs hold their steps to 15 ns (design notes, threshold runs
that stop at a trip). The start-up and iq runs took 155 to 313 s, against about 10 s before the
detector's inverter was starved. The cause was not analysed.
