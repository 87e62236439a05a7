Corner crossings
================

The three sign-off corners pair slow devices with cold and fast devices with hot. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI. The corners and rows are in ``tools/crossings.toml``. The rectifier is
the extracted core (``build/gds/hakus_rect.gds``), every other block the schematic with wire loads.
The start-up bench was run again at every crossing after the regulator's hold release was cut for
the cold start (design notes) and gave the same figures to the digits below. The other benches
were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - Storage node
     - Resistors and capacitors
   * - ss_70C
     - ss
     - 70 C
     - 0.6 V
     - wcs
   * - ff_0C
     - ff
     - 0 C
     - 1.32 V
     - bcs
   * - ff_70C_0v6
     - ff
     - 70 C
     - 0.6 V
     - bcs
   * - ff_wcs
     - ff
     - 70 C
     - 1.32 V
     - wcs
   * - ss_bcs
     - ss
     - 0 C
     - 0.6 V
     - bcs

Each figure below is the worst over the row's points, from
``signoff sim tools/crossings.toml BENCH --corner CROSSING`` (``make crossings`` runs them all),
run on 2026-12-25 on the design of the CI run in the README (regulator with its fast path,
detector with its starved second inverter, RF benches with the tap preset, rectifier with
stacked devices 8 times the kept ones and 1.26 pF coupling capacitors, threshold bench held to
15 ns steps).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_70C
     - ff_0C
     - ff_70C_0v6
     - ff_wcs
     - ss_bcs
   * - ``crossing_threshold`` (threshold, rising trip)
     - 0.92 to 1.08 V
     - 0.988
     - 0.982
     - 0.980
     - 0.981
     - 0.994
   * - ``crossing_hysteresis`` (threshold)
     - at least 0.12 V
     - 0.143
     - 0.131
     - 0.136
     - 0.138
     - 0.147
   * - ``crossing_phase_margin`` (loop, four points)
     - at least 45 deg
     - 69.0
     - 57.3
     - 72.7
     - 69.7
     - 62.9
   * - ``crossing_bias_startup`` (startup, 1 us and 1 ms ramps)
     - at least 5 nA
     - 17.9
     - 24.4
     - 33.2
     - 23.7
     - 19.3
   * - ``crossing_switch_off`` (startup)
     - at most 50 mV
     - 4.86
     - 8.36
     - 5.10
     - 8.58
     - 5.56
   * - ``crossing_low_range`` (lowrange, -17 dBm into 1 Mohm)
     - at least 0.80 V
     - 1.256
     - 1.250
     - 1.200
     - 1.131
     - 1.250

Every block works at every crossing and every row is met, so no crossing was added to the
sign-off corners. At -17 dBm the low range sits near the regulator's set point at the slow
crossings and at 1.131 to 1.250 V at the fast ones. The smallest margins are the loop's phase
margin at ff_0C (57.3 degrees, the 220 pF point at 2 uA of feed) and the hysteresis at
ff_0C (0.131 V).