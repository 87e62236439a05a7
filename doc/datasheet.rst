Hakus datasheet
===============

Description
-----------

Hakus is the RF-to-DC harvesting front end of a passive 915 MHz UHF sensor tag on IHP SG13G2. It
is one hard macro. A two-stage differential-drive, gate cross-coupled rectifier charges an
external storage capacitor on VSTORE. Every branch of the rectifier is a series stack of two
transistors, which keeps the reverse voltage of each device low at large input. The RANGE pin
shorts one device of each stack for sensitivity at small input. A shunt regulator holds VSTORE at
1.25 V in strong fields. An enable detector with hysteresis asserts EN when VSTORE rises through
its rising threshold and releases it at the falling threshold, and a pMOS load switch connects
VOUT to VSTORE while EN is asserted. The stored charge is therefore delivered to the tag's logic in
bursts. The macro's only supply is VSTORE.

.. code-block:: text

                 bench                         hakus_top
      50 ohm   +-----------------+   RFP  +-----------+  V1   +-----------+        VSTORE --+-- Cstore
      balanced-| L/2, Q=30 each  |--------| stage 1   |-------| stage 2   |---------+--------+
      source   | leg             |--------| DDCC      |       | DDCC      |         |        |
               +-----------------+   RFN  +-----------+       +-----------+         |        |
                                            hakus_rect (Cm, RANGE -> bypasses)      |        |
       VREF 0.40 V --+------------------+-----------------------+                  |        |
              +------+------+    +------+------+         +------+------+     +-----+----+   |
              | hakus_reg   |    | hakus_det   |--EN-----| hakus_sw    |-----| VOUT     |   |
              | OTA, shunt  |    | comparator, |         | driver,     |     | to tag   |   |
              | Cmil, surge |    | tap switch  |         | pMOS switch |     +----------+   |
              +------+------+    +------+------+         +-------------+                    |
                     | t_reg            | t_rise / t_fall                                   |
              +------+------------------+------+        +-------------+                     |
              | hakus_div: rhigh string, taps  |        | hakus_bias  | PB, NB to reg, det  |
              +--------------------------------+        +-------------+                     |

The rectifier core (hakus_rect) is drawn, and the other blocks are transistor schematics. All
circuits are SPICE of sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rhigh.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Direction
     - Level
     - Function
   * - RFP, RFN
     - input
     - RF, balanced
     - Rectifier inputs from the L-match.
   * - VSTORE
     - supply
     - 0 to 1.32 V
     - Storage node and the macro's only supply. The storage capacitor is placed off the macro.
   * - VOUT
     - output
     - VSTORE when on
     - Switched supply of the tag's logic.
   * - EN
     - output
     - VSTORE logic
     - Asserted while the burst is released.
   * - RANGE
     - input
     - VSTORE logic
     - 0 selects the low range (sensitivity), 1 the high range. Pulled low inside.
   * - VREF
     - input
     - 0.40 V
     - Reference from the tag. It must not be derived from VOUT. It must be at 0.40 V, or rise
       with VSTORE up to 0.40 V, from the moment VSTORE starts to rise.
   * - VSS
     - ground
     - 0 V
     - Substrate and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Condition
   * - Temperature
     - 0 to 70 C
   * - Storage node (VSTORE)
     - 0.6 to 1.32 V
   * - Carrier frequency
     - 915 MHz
   * - Source
     - Balanced 50 ohm through a lumped L-match with an inductor Q of 30, tuned once at typical for
       the low range at -17 dBm available
   * - Reference (VREF)
     - 0.40 V

The characteristics are given at three corners. The tt corner is typical process at 27 C and
VSTORE = 1.0 V. The ss_0C corner is slow process at 0 C and VSTORE = 0.6 V with worst-case
resistors and capacitors. The ff_70C corner is fast process at 70 C and VSTORE = 1.32 V with
best-case resistors and capacitors. Where the rectifier sets the storage node, the corner's
VSTORE does not apply. Input power is always the available power of the source, so the losses of
the match and of the inductor count against the macro.

Absolute limits
---------------

The project gives no absolute maximum ratings apart from the device voltage. The storage node must
stay at or below 1.32 V. The highest drain-source, gate-source or gate-drain voltage of any
rectifier device is held to 1.32 V over a 0 dBm field whose envelope rises in 1 us or more, as a
reader's carrier does (rows ``clamp_device_voltage`` and ``clamp_device_voltage_low_range``).
Whether the regulator keeps VSTORE at or below 1.32 V when such a field arrives is given by the rows
``storage_clamp``, ``clamp_low_range`` and ``arrival``, which are met at every corner. A faster
arrival, such as a carrier switched on at full amplitude, lifts a 10 pF store and the rectifier's
devices above 1.32 V. The project has no figure for the highest input power above
0 dBm, for ESD, for latch-up current or for storage temperature.

Electrical characteristics
--------------------------

Each row below is a row of the specification's locked limits or of the project's own
configuration, with its conditions, its limit and the worst figure at each corner. Model rows
come from the Verilog-A model and all other rows from transistor-level runs.

.. include:: datasheet/characteristics.rst

Application notes
-----------------

Matching network
   The macro is designed for a balanced 50 ohm source. Each leg carries half of the series
   inductance, and the shunt element is the rectifier's input capacitance plus the capacitor Cm
   across RFP and RFN inside the core. The inductance is tuned once at typical for the low range at
   -17 dBm, with the output current at a held VSTORE of 1.0 V as the criterion, because the
   rectifier's input capacitance moves with VSTORE and the current is not monotonic in it. Cm is
   then set on the extracted core by the same rule. The benches use 189.2 nH in all and a Cm of
   5.89 by 5.89 um of cap_cmim. Both are held at every corner and power level. A board with a
   different inductor Q or more parasitic capacitance on RFP and RFN should be tuned again by the
   same rule.

Storage capacitor
   The storage capacitor sets the energy of each burst and the time to the first burst. The RF
   rows are measured with 10 pF preset near the final voltage, and the cold start row with an
   empty 220 pF. A larger capacitor gives longer bursts and a later first burst. The load
   on VOUT must draw more than the harvest at the falling threshold for the burst to end, otherwise
   VSTORE stays on the regulator and the tag is supplied continuously.

   Below its set point the regulator holds its shunt off against a rise of any rate. Once its
   steering pair conducts, above about 0.6 V at ss_0C, it holds the shunt gate down against the
   Miller capacitor, which then loads a fast rise (about 4 uA at 1 V/us, ss_0C, probed run of the
   model bench's charge deck); the model carries that load in its node capacitance. With 10 pF at -12 dBm the whole macro charges from 0.3 to 0.95 V in 0.453 us
   at tt against the model's 0.454 us (model bench, transistors with the four drawn blocks
   extracted, CI run of commit a30bfa5). Once VSTORE has passed the regulator's
   arming level, 1.119 to 1.165 V over the corners on a 10 mV/us ramp, the regulator's armed rest
   holds the shunt near conduction, which lowers the steady state at weak fields. It disarms
   below 1.023 to 1.089 V (arming bench, regulator, divider and bias extracted, CI run of commit
   ae6bab7), so a store that falls to 1.0 V at tt draws the quiescent current of one that rises
   there (``quiescent_current_from_above``). At ff_70C a feed
   of 2 uA settles at 1.161 V (light-feed bench, CI run of commit a30bfa5).

Start-up
   From an empty store, EN and VOUT stay off until VSTORE passes the rising threshold, because
   the detector holds EN low until the bias reference runs. The fills run are 2 and 20 uA into
   220 pF at every corner. On the 2 uA fill EN first rises at the threshold. On a fast fill the
   bias reference starts late and EN first rises above the threshold: with 20 uA, about the
   current of a cold start at -12 dBm, at 1.065 V at tt and 1.290 V at ss_0C (rows
   ``fill_enable`` and ``fill_enable_fast``, CI run of commit ae6bab7, with the four drawn blocks
   extracted). The model's cold start takes EN at the threshold at every rate.

Reference
   VREF sets the regulator's set point and both enable thresholds. It must not be derived from
   VOUT, since VOUT is off until EN is asserted. It must be at 0.40 V, or rise with VSTORE up to
   0.40 V, from the moment VSTORE starts to rise; the benches use 0.40 V and half of VSTORE up to
   0.40 V. A VREF held at 0 V while VSTORE rises stalls the cold start below 0.5 V.

Range selection
   RANGE is pulled low inside, so an open pin selects the low range. The low range gives
   sensitivity at small input and the high range holds efficiency at large input. At cold start
   VSTORE is empty, no bypass is driven and the rectifier runs as in the high range until VSTORE
   rises.

Typical curves
--------------

Efficiency and storage voltage against available power, both ranges at three corners. Each point is
where the output current with VSTORE held meets the load resistor. The sweeps were run with the
regulator that clamps by level (``make pce-sweep`` on a clean clone of commit dcfe58c). The dotted
lines are the specification's limits of 12% for the high range and 0.80 V for the low range.

.. image:: datasheet/pce_against_power.png

.. include:: datasheet/pce_against_power.rst

Output current with VSTORE held by a source, at -12 and -17 dBm available.

.. image:: datasheet/current_against_vstore.png

.. include:: datasheet/current_against_vstore.rst

Transfer of the enable detector. VSTORE is ramped through 10 kohm up through the rising threshold
and back through the falling one. The shaded band is the specification's window of the rising
threshold.

.. image:: datasheet/threshold_transfer.png

.. include:: datasheet/threshold_transfer.rst

Cold start from an empty 220 pF at -12 dBm, low range, with the load off until EN, at every
corner. The dotted line is the specification's limit of 40 us to EN.

.. image:: datasheet/cold_start.png

.. include:: datasheet/cold_start.rst

Charge of an empty 220 pF at -3 dBm, high range, with 20 kohm on VOUT, at every corner. The
store passes the rising threshold, EN connects the load, and the regulator holds VSTORE while the
shunt takes the current that the load leaves.

.. image:: datasheet/strong_field.png

.. include:: datasheet/strong_field.rst

Response to a modulated field, with the available power, the storage node, VOUT and EN.

.. image:: datasheet/modulated.png

.. include:: datasheet/modulated.rst

Layout
------

The drawn blocks, each drawn by its script in ``layout/`` through ``make layout`` and rendered
from its GDS by the project's snapshot script. The detector and the switch are not drawn yet.

Rectifier core (137.5 by 129.8 um):

.. image:: hakus_rect_layout.png

Regulator (165.2 by 87.8 um):

.. image:: hakus_reg_layout.png

Divider (131.3 by 101.2 um):

.. image:: hakus_div_layout.png

Bias reference (68.2 by 86.6 um):

.. image:: hakus_bias_layout.png
