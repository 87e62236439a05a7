Design review
=============

The plan was reviewed before any circuit was drawn, and again later by reading the plan and the
specification alone. Each finding below names the failing case, its severity, the fix taken and
the bench or test that answers it. Status is as of the last sign-off run recorded in the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R1
     - Regulator loop with an ideal current feed has two low poles, about 5 degrees of phase margin.
     - High
     - Miller capacitor from the storage node to the shunt gate; divider taps compensated in the resistor ratio.
     - ``loop`` bench, ``regulator_phase_margin`` at four points and three corners; step ringing printed.
     - Met: 56 to 90 degrees at all twelve points (schematic).
   * - R2
     - The OTA output tops out near 0.75 V at ss_0C, so a shunt sized at 1 V of drive cannot sink the surplus.
     - High
     - Shunt sized for 1 mA at 0.65 V of gate drive at ss_0C; its off-leakage budgeted at ff_70C.
     - ``clamp`` bench, ``storage_clamp`` at three corners, shunt gate voltage printed.
     - Shunt sized (1.31 mA at 0.65 V, ss_0C); clamp row not met, see R3.
   * - R3
     - A field arriving below regulation charges 10 pF at tens of mV/ns, faster than a 40 nA OTA slews.
     - High
     - Clamp bench presets only the storage node and switches RF on at t = 0; regulator fast path without bias.
     - ``clamp`` bench; the arrival bench is not built yet (pending).
     - Not met: 1.48 to 1.64 V; pending.
   * - R4
     - Detector needs about 0.95 V of headroom at ss_0C, so EN falls early and hysteresis shrinks.
     - High
     - Input pair in its own n-well tied to its common source, deep weak inversion, single-device tail.
     - ``threshold`` bench at three corners with 30 mismatch samples.
     - Met: bias 94% and tail 93% at 0.78 V, ss_0C; threshold rows as in the README.
   * - R5
     - The quiescent-current bench sits on the rising threshold, where unstarved stages draw microamps.
     - Medium
     - Current-starved second stage and first inverter; bench approaches 1.0 V from below and prints EN.
     - ``iq`` bench, ``quiescent_current`` and the own row ``iq_peak`` from a slow sweep.
     - Met at tt (README).
   * - R6
     - Middle-rail bypasses get about VSTORE/2 of gate drive and barely turn on at ss_0C.
     - Medium
     - Each middle-rail bypass takes the device type whose gate sees a full rail against its terminals.
     - ``lowrange`` at ss_0C, and the block bench ``dev_rect`` for both ranges.
     - Not met: low range 1.372 V against high range 1.408 V at ss_0C, -17 dBm (rectifier alone); pending.
   * - R7
     - RF benches sit inside the enable hysteresis band, so a load on VOUT would release bursts mid-window.
     - Medium
     - RF benches load the storage node, leave VOUT unloaded, print EN and reject a drifting window.
     - ``lowrange`` and ``highrange`` print ``en`` and ``drift_pct``; the PCE script rejects drift.
     - In place; the low range takes its figure from held runs (S1).
   * - R8
     - A burst bench on 220 pF breaks the 10 pF rule, and a 33 kohm load outruns the detector.
     - Medium
     - 10 pF preset at 0.95 V, VOUT loaded with 100 kohm and 1 pF; a burst counts only above 0.60 V.
     - ``burst`` bench, ``function_typical`` and ``function``.
     - Bench in place; no burst, since the rectifier outdrives the load; pending.
   * - R9
     - The planned run count does not fit 30 minutes of CI on 8 cores.
     - Medium
     - Each RF run has a period-counted budget under 3 minutes on one thread.
     - Run times in ``doc/run_times.rst``; the CI log prints the whole run's wall time.
     - Run times in doc/run_times.rst; CI prints the wall time.
   * - R10
     - Cold start needs about 6.3 uA from the rectifier at -12 dBm, which nothing budgeted.
     - Medium
     - Rectifier budget of 4 uA at 1.0 V and 10 uA at 0.5 V, low range, -12 dBm.
     - ``make pce-sweep`` (output current against the storage voltage at tt).
     - Met at tt: see the PCE sweep in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - S1
     - A storage node preset above its true steady state drifts slowly enough to pass a 1% drift check.
     - High
     - The RF benches search the steady state with the node held: a positive surplus current at a held
       voltage proves the steady state above it, so the low range's figure comes from the held runs.
       The high range's efficiency comes from a free run from that point, rejected when the storage
       capacitor's current discharges it by more than 1% of the load current.
     - ``lowrange`` (held runs) and ``highrange`` (PCE script's settling check, tested in ``tests/``).
     - Fixed as described.
   * - S2
     - During a cold start the Miller capacitor pushes tens of nA into the shunt gate while the OTA is starved.
     - High
     - A capacitor of a quarter of Cmil feeds a mirror that sinks twice Cmil's current from the
       shunt gate while the storage node charges, released near regulation.
     - Regulator block run, 6 uA into 220 pF from 0 V: 1.1 V in 41.9 us at tt, shunt under 6 nA.
     - Fixed in the regulator (charging hold); the model is not built yet.
   * - S3
     - A false enable at low storage voltage closes the switch early and passes every row.
     - High
     - A bias-ready flag holds the detector's first inverter low until the bias runs.
     - ``startup`` and ``wake`` print the highest VOUT while the storage node is below 0.92 V.
     - Fixed (bias-ready flag); own rows wake_switch_off and wake_enable at every corner.
   * - S4
     - A reference taken from VOUT can never start the macro.
     - Medium
     - The port table states that VREF must not depend on VOUT.
     - ``wake`` bench, own rows ``wake_switch_off`` and ``wake_enable``.
     - Fixed: port table rule, and the wake bench feeds VREF as half of VSTORE up to 0.40 V.
