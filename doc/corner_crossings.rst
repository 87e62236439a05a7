Corner crossings
================

The three sign-off corners pair slow devices with cold and fast devices with hot. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI. The corners and rows are in ``tools/crossings.toml``. The rectifier is
the extracted core (``build/gds/hakus_rect.gds``), every other block the schematic with wire loads.
Every bench below was run again on the regulator that clamps by level (commit d79a4be; the
threshold, start-up and low-range runs on b9c36d6, whose regulator is the same). The crossings
were not run again after the regulator, divider and bias were drawn. ``tools/crossings.toml``
now names their layouts, so the next ``make crossings`` simulates their extractions.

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
run on 2026-12-25 on the design of commit d79a4be (regulator clamping by level, detector with
its starved second inverter, RF benches with the tap preset and the regulator preset disarmed,
rectifier with stacked devices 8 times the kept ones and 1.26 pF coupling capacitors, threshold
bench held to 15 ns steps).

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
     - 0.989
     - 0.984
     - 0.981
     - 0.981
     - 0.996
   * - ``crossing_hysteresis`` (threshold)
     - at least 0.12 V
     - 0.145
     - 0.133
     - 0.136
     - 0.138
     - 0.148
   * - ``crossing_phase_margin`` (loop, four points)
     - at least 45 deg
     - 76.9
     - 73.9
     - 89.2
     - 80.9
     - 73.1
   * - ``crossing_bias_startup`` (startup, 1 us and 1 ms ramps)
     - at least 5 nA
     - 17.9
     - 24.4
     - 33.1
     - 23.7
     - 19.3
   * - ``crossing_switch_off`` (startup)
     - at most 50 mV
     - 4.85
     - 8.34
     - 5.08
     - 8.55
     - 5.53
   * - ``crossing_low_range`` (lowrange, -17 dBm into 1 Mohm)
     - at least 0.80 V
     - 1.263
     - 1.250
     - 1.208
     - 1.135
     - 1.250

Every block works at every crossing and every row is met, so no crossing was added to the
sign-off corners. At -17 dBm the low range sits near the regulator's set point at the slow
crossings and at 1.135 to 1.250 V at the fast ones. The smallest margins are the hysteresis at
ff_0C (0.133 V) and the loop's phase margin at ss_bcs and ff_0C (73.1 and 73.9 degrees, the
220 pF points at 2 uA of feed). Before the loop bench forced the arming flag on, its operating
point at ss_70C and 2 uA settled the arming latch half way at 1.050 V, and at ff_0C it gave
-51 degrees at the 10 pF point. A transient at the same points with the regulator left free
regulated at 1.250 V (ss_70C) and 1.238 V (ff_0C) with under 3.5 mV of ripple (design notes).

The fill bench (whole macro, RF off, an empty 220 pF filled by 2 and 20 uA, the rectifier core,
regulator, divider and bias extracted) was added later and run at ss_70C alone, on 2026-12-26,
with ``signoff sim tools/crossings.toml fill --corner ss_70C``. With the detector's second
bias-ready flag and its tap switches on the first inverter (design notes, early EN on a store
filled by a current, and EN chatter on a slow ramp over mismatch) VOUT stays within 6.20 mV below
0.92 V (``crossing_fill_switch_off``), and EN first rises at 1.009 V on the 2 uA fill
(``crossing_fill_enable``) and at 1.114 V on the 20 uA fill (``crossing_fill_enable_fast``). The
detector before that flag gave 1.009 and 1.060 V there, with no early EN. The other crossings
were not run on the fill bench.
