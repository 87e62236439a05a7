Design review
=============

The plan was reviewed before any circuit was drawn, and again later by reading the plan and the
specification alone. Each finding below names the failing case, its severity, the fix taken and
the bench or test that answers it. Status is as of the CI run of commit 79ce972, before the
regulator, divider and bias were drawn, unless a finding names a later run. With those blocks
drawn, the README's results (CI run of ae6bab7) meet every row; ``model_charge_time`` was met
again once the model's node capacitance came from a fed charge.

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
     - Met: 64.8 to 90.3 degrees at all twelve points with the fast path (schematic).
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
     - ``clamp`` bench; ``arrival`` bench (own rows).
     - Met with the clamp by level of the second phase (R19): 1.219 to 1.287 V at three corners (extracted core, other blocks schematic).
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
     - Met with R14: the low range leads at -20 dBm and the high range at -3 dBm at every corner on the extracted core (``make pce-sweep``).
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
     - Replaced by R11: the function rows run at -17 dBm with 71 kohm on VOUT, and give two bursts at every corner.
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
     - ``make pce-sweep`` (output current against the storage voltage at tt); the model bench's fit points at every corner.
     - Met at tt: see the PCE sweep in the README. The model bench's block runs give 22.4 uA at 0.5 V and 22.3 uA at 0.95 V from -12 dBm at tt (rectifier core alone, extracted).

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
     - Regulator block run, 6 uA into 220 pF from 0 V: 1.1 V in 41.9 us at tt, shunt under 6 nA; ideal feeds of 20 uA into 220 pF and 22 uA into 10 pF (design notes); model bench.
     - Fixed for slow rises only. At 20 uA the shunt still took most of the current until the hold's release was cut to 1/80 of the shunt (EN after 13 us instead of 40 us). Rises faster than about 0.1 V/us still turn the shunt on, which the model's charging-time row shows (design notes).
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

Review after the first whole macro
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R11
     - At -12 dBm the rectifier gives twice what 100 kohm draws at the falling threshold, so EN
       never falls and the burst bench counts none.
     - High
     - Function rows at -17 dBm. VOUT carries 1 pF and 71 kohm, at least 1.5 times the extracted core's
       harvest at 0.86 V at every corner. The bench runs in 0.4 us slices until EN has fallen twice.
     - ``burst`` bench, ``function_typical`` and ``function``.
     - Met: two bursts at every corner, VSTORE never below 0.668 V (ss_0C), extracted core.
   * - R12
     - A 0 dBm field rising in 1 us lifts 10 pF from 1.20 V to 1.48 to 1.64 V, because the OTA
       slews the shunt gate at 20 mV/us and the charging hold cancels the Miller coupling.
     - High
     - Fast path in the regulator driven by the storage node's own rise, run on a copy of the
       regulator before it was built (F1 to F6 below). Clamp bench with a 1 us envelope in both ranges.
     - ``clamp`` (locked row and own ``clamp_low_range``), ``arrival``, ``loop``, ``iq``.
     - Met with the clamp by level (R19): 1.219 to 1.287 V in the high range and 1.221 to 1.289 V in the low range.
   * - R13
     - The threshold rows drew their 30 mismatch samples at tt alone.
     - Medium
     - 30 samples at each corner. The ramp crosses only the windows around the trips at 2 mV/us,
       and the threshold script refuses a trip outside them.
     - ``threshold`` bench, ``enable_threshold_rising`` and ``enable_hysteresis``.
     - Met: rising trip 0.964 to 1.009 V and hysteresis at least 0.133 V over 90 samples (schematic). One ff_70C sample first chattered; the detector was mended (design notes).
   * - R14
     - At ss_0C and -17 dBm the low range gave less than the high range (1.372 against 1.408 V).
     - Medium
     - The tank's resonance moves with corner and range, and at -3 dBm both ranges convert equally well, so the ranges' loading of the tank decides. The bypassed devices are 8 times the kept ones, the bypasses 1.5 times, the coupling capacitors 1.26 pF, and Cm is rescanned on the extracted core (``make tune-extracted``).
     - ``make pce-sweep CORNER=...`` for both ranges at every corner, recorded in ``runs/``.
     - Met on the extracted core at every corner: at -20 dBm into 1 Mohm the low range gives 1.046, 1.037 and 0.937 V against 1.016, 0.793 and 0.866 V, and at -3 dBm into 10 kohm the high range 18.22, 16.89 and 19.18% against 17.91, 16.43 and 19.01% (tt, ss_0C, ff_70C).
   * - R15
     - No wire loads on the schematics, and 0.61 points of margin on the high range at -3 dBm.
     - Medium
     - Estimated wire loads in every block not drawn, and on the wires between blocks. The
       rectifier core, the regulator, the divider and the bias are drawn, and their extracted
       netlists replace the schematics in every whole-macro row.
     - Every row; ``highrange`` on the extracted core.
     - Met: every high-range point at least 16.49% with the four drawn blocks extracted (CI runs of 8d8daac and a30bfa5), 4.5 points above the limit.
   * - R16
     - A fast path that wakes only above the set point has 45 to 55 ns to move 0.4 to 0.6 pC.
     - High
     - The fast path senses the rate of rise of the storage node, with gain, a dead zone and a
       release (see the fast-path trial runs).
     - ``clamp``, ``arrival``, ``loop``, ``iq``.
     - Superseded: the rate-sensed path was replaced by the clamp by level (R19). The arrival bench's 10 pF case now peaks at 1.250 to 1.296 V and its 220 pF case at 1.234 to 1.247 V (schematic).
   * - R17
     - The CI budget counted only the new threshold samples.
     - Medium
     - Threshold windows, range comparison moved to ``make pce-sweep``, burst run in slices.
     - ``doc/run_times.rst``; CI prints its wall time.
     - Not met since the blocks were drawn: the CI run of ae6bab7 took 3235 s on 8 cores against 1800 s (2000 s on a30bfa5, 1444 s on 79ce972), and the high-range runs now exceed the 3-minute budget of an RF run beside the burst runs and the clamp runs from 0.86 and 1.05 V (run times; README, known issues).
   * - R18
     - The model's agreement row cannot see a factor of two in the model's current.
     - Medium
     - Own row on the charging time of 10 pF from 0.3 to 0.95 V.
     - Model bench, own row ``model_charge_time``; model tests halve the fitted current.
     - Met once the regulator clamped by level: the model's charging time lay within 0.5, 9.1 and 5.3% of the whole macro's at tt, ss_0C and ff_70C (model bench). With the regulator, divider and bias drawn ss_0C reached 10.3%, until the other blocks' capacitance came from a fed charge instead of a forced ramp; the model bench then gave 0.21, 0.09 and 0.78% (CI run of a30bfa5; design notes, charging time at ss_0C with the drawn blocks). With half the fitted current the model still agrees with the transistors within 1.2% at -17 dBm (tt) while its charge time doubles (model tests).

Fast-path trial runs
--------------------

A first proposal for the fast path was built on a copy of the regulator and run before the
design was taken further: a 0.5 pF rate capacitor into an nMOS diode, a 1:15 pMOS mirror into the
shunt gate, a dead zone from one NB unit, release through the Miller capacitor and the OTA, and
the charging hold cut while EN is high. The runs used ideal current feeds and no wire loads.
Nothing reviewed the proposal before it was built, so the rows below are what its trial runs found.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - F1
     - Cold start of an empty 220 pF at 6 uA stalls at 0.32 V (tt) and 0.40 V (ss_0C): the
       mirror works at 0.3 V while the bias-derived dead zone and pull-down do not yet.
     - High
     - Fast path held off until the bias runs and the storage node is high; a dead zone that
       does not need the bias.
     - ``arrival`` bench, cold start of an empty 220 pF at 6 uA (own row ``arrival_cold_start``).
     - Fixed: the path was armed only with EN high and VSTORE above about 1.17 V. With the clamp by level that replaced it, EN asserts after 40.9 to 43.6 us (``arrival_cold_start``, schematic).
   * - F2
     - The sense node rests at 0 V, so the path wakes only after the storage node has risen
       0.25 V: 1.467 V (tt) and 1.571 V (ss_0C) on the 10 pF arrival case.
     - High
     - Sense node pre-biased at its diode voltage; dead zone as a current subtracted at the
       mirror.
     - ``arrival`` bench, 10 pF from 1.20 V.
     - Partly fixed: the sense diode rests at the armed bias (56 to 412 nA over the corners at 1.20 V). The peak falls to 1.327 V (tt) and 1.360 V (ss_0C), still above 1.32 V.
   * - F3
     - At ff_70C the 1u/1u copies leak enough, times 15, to hold the shunt on: 2.05 mA at 1.0 V.
     - High
     - Long devices in the mirror and the subtraction of F2.
     - ``iq`` at tt, held storage node at ff_70C.
     - Fixed: mirror copies at l = 0.3 um against a dead zone of a whole armed unit. The quiescent current is 231 nA at tt, and at ff_70C the arrival case regulates at 1.266 V with 130 uA fed.
   * - F4
     - With no falling-side path the shunt stays clamped below the set point after a field
       returns (1.08 to 1.09 V with 130 uA fed).
     - Medium
     - A release that bleeds the gate back to the OTA's level.
     - ``arrival`` bench, notch and return.
     - Fixed in part: with the clamp by level the field-return case ends at 1.231 to 1.250 V (own row ``arrival_field_return``, at least 1.20 V, schematic). A hard release tried in the first phase oscillated (design notes).
   * - F5
     - The sense node sits at 1 uV at the operating point, so ``.ac`` cannot see the fast path.
     - Medium
     - A transient feed step at every loop point, its overshoot printed.
     - ``loop`` bench.
     - Fixed: every loop point runs a 130 uA feed ramp in 1 us and prints its overshoot (17 to 63 mV at tt).
   * - F6
     - A dead zone from an NB unit runs from 22 to 69 nA over the corners.
     - Low
     - A dead zone that does not depend on the bias.
     - ``arrival`` bench, 220 pF case.
     - Not fixed: the dead zone is one armed unit, 56 nA at ss_0C to 412 nA at ff_70C at 1.20 V. It sets how far VSTORE rises before the path wakes.

Review of the second phase
--------------------------

The plan's clamp by level was reviewed against the specification, the rest of the plan and the
first phase's regulator before any of it was built. The cases were worked by hand, with the
rectifier's surge current fitted to the clamp bench's waveform at tt, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R19
     - 10 pF preset at 0.86 V, 0 dBm rising in 1 us, 100 kohm, ss_0C. VSTORE crosses the set point
       at about 3.1 V/us, so 50 mV above it lasts about 15 ns. The shunt gate still needs about
       0.38 V on 2.3 pF, about 0.9 pC, while the planned 10 to 20 uA for 30 ns gives 0.3 to 0.6 pC,
       and the case peaks near 1.36 V. The locked case sags to 1.062 V, below the arming window,
       so it arms during its own surge as well.
     - High
     - While armed, the shunt gate rests just below conduction, set by a replica to about 1 uA of
       shunt current at every corner and built within about 60 ns of arming. A fast path of about
       20 uA for 10 ns adds what the Miller coupling does not. The clamp is sized on the 0.86 V case.
     - Own clamp row from a 0.86 V preset in the high range, beside ``storage_clamp`` and
       ``clamp_low_range``, at every corner.
     - Met: from 0.86 V (own row ``clamp_after_notch``) 1.209, 1.213 and 1.222 V, ``storage_clamp`` 1.287, 1.272 and 1.219 V, ``clamp_low_range`` 1.289, 1.274 and 1.221 V at ss_0C, tt and ff_70C (extracted core, other blocks schematic), with the clamp by level of the design notes.
   * - R20
     - Locked clamp case at tt with a fast path that turns off as slowly as it turns on. After the
       peak the conducting shunt integrates the gate's charge into VSTORE, which falls about 0.3 V
       to near 1.0 V, below the arming window. The hold then grounds the gate, the surplus lifts
       VSTORE again and the cycle repeats. The loop bench breaks the loop at the OTA input and
       cannot see this second loop through Cmil.
     - High
     - Once the error reverses, the fast path returns at most 50 fC to the gate, which at 20 uA
       means off within about 2.5 ns. Arming falls back only near 1.0 V. The loop bench forces the
       arming flag on and keeps the clamp's own gain inside the loop.
     - Own row on the arrival bench's 10 pF case, the lowest VSTORE after the first peak at least
       1.15 V at every corner, and ``regulator_phase_margin`` with the arming flag forced on.
     - Met: the lowest VSTORE after the first peak (own row ``arrival_undershoot``) is 1.201, 1.197 and 1.221 V, and ``regulator_phase_margin`` with the regulator preset armed is at least 74 degrees at every point (schematic). The push returns its charge through the OTA alone; the 50 fC turn-off budget was not measured.
   * - R21
     - ``arrival_field_return`` ends at 1.302 V at ss_0C, 46 mV above the set point there. Above the
       set point only the OTA moves the shunt gate, with a time constant of about 11 us at tt and
       19 us at ss_0C, so an error shrinks only to 0.77 of itself in 5 us.
     - Medium
     - Above the set point the armed path stays proportional to the error down to within 25 mV of
       the set point at ss_0C over mismatch.
     - Own row on the arrival bench's 10 pF case, VSTORE at 6 us within 20 mV of its mean over 9 to
       10 us at every corner.
     - Met: VSTORE at 6 us lies within 1.3, 1.4 and 2.8 mV of its mean over 9 to 10 us (own row ``arrival_settling``) at ss_0C, tt and ff_70C (schematic). No proportional path above the set point was built; the figure is met because the push leaves VSTORE near its final level.
   * - R22
     - In the low range the largest device voltage exceeds the VSTORE peak by 18 to 24 mV in the CI
       run. The set point plus 50 mV at ss_0C, 1.306 V, would put about 1.330 V across a bypassed
       stack against 1.32 V. The plan's case list left that row out, and its two tables gave
       different peak budgets.
     - High
     - One peak budget of 1.29 V absolute at every corner in both ranges, and both device-voltage
       rows in the plan's case list.
     - ``clamp_device_voltage`` and ``clamp_device_voltage_low_range`` at every corner.
     - Met: ``clamp_device_voltage`` 1.177 V and ``clamp_device_voltage_low_range`` 1.312 V at ss_0C, the worst corner (extracted core, other blocks schematic). The clamp peaks at 1.287 to 1.289 V at ss_0C, inside the 1.29 V budget.
   * - R23
     - A separate level comparator whose trip falls inside the regulation loop crosses over near
       24 MHz against a storage pole near 35 kHz and oscillates, so its trip must lie above the
       OTA's set point in every sample. With the detector pair's mismatch that is a dead zone of 30
       to 35 mV, which leaves about 5 ns to deliver about 0.8 pC. The first phase's separate
       comparator gave 1.367 V at ss_0C and regulated at 1.13 V at ff_70C.
     - Medium
     - The armed rest of R19 is preferred. A separate comparator, if one is kept, has its trip
       budgeted against the OTA over 30 samples at every corner.
     - ``storage_clamp``, ``clamp_low_range`` and ``regulator_phase_margin`` with mismatch samples,
       wherever a comparator is kept.
     - No separate comparator is kept. The surge path's pair is steered by the same tap and reference as the OTA and acts only on a rise, so it has no trip to budget against the OTA. The clamp rows were not run with mismatch samples.

Review of the landed macro
--------------------------

After every row of the specification had a bench, the landed macro was reviewed block by block
and bench by bench. Short variants of the clamp, arrival and loop benches were run on a copy, with
the rectifier core extracted and the other blocks as schematics. Misses already listed above are
not repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R24
     - The locked clamp bench with only its preset moved from 1.20 to 1.10 V, with EN high and the
       fast path disarmed, peaked at 1.417 V at tt and 1.508 V at ss_0C, against 1.333 and 1.370 V
       from 1.20 V. The ideal-feed arrival with EN preset high gave 1.389 V from 1.10 V at tt and
       1.479 V from 1.05 V at ss_0C. The low range's own steady state at -20 dBm is 1.052 V, so
       such a start is ordinary. The loop bench's 130 uA ramp from regulation prints a
       ``ramp_peak_v`` of 1.324 to 1.331 V, which no row reads.
     - High
     - The clamp by level of the second phase, with arming by level and hysteresis, the armed rest
       and the fast path, sized so that a start below the arming window passes.
     - Own clamp rows from a 0.86 V preset with EN low and from a 1.05 V preset with EN high, and
       an own row on the loop bench's ``ramp_peak_v``, each at most 1.32 V at every corner.
     - Met: from 1.05 V with EN high (own row ``clamp_from_low_range_level``) 1.276, 1.262 and 1.231 V, and the loop bench's ramp from regulation (own row ``loop_feed_ramp``) at most 1.317 V at ss_0C and 1.309 V at tt (schematic), against 1.32 V.
   * - R25
     - The model gives no rectifier current with RANGE high, while the specification asks for each
       range's output current fitted from block runs. At -3 dBm and a held 1.2 V the transistors
       give 93.17 uA in the high range (PCE sweep at tt), so a long model record in a strong field
       with RANGE high would show the store collapsing. The part was missing from the pending list.
     - High
     - The model bench fits the high range from its own high-range block points at the corner, as
       it fits the low range.
     - Own row on the model against the whole macro on transistors at -3 dBm into 10 kohm, high
       range, VSTORE within 6% at every corner.
     - Met: the high range is fitted from 11 points of the extracted core, and the own row
       ``model_agreement_high_range`` gives 0.82, 0.96 and 0.30% at tt, ss_0C and ff_70C (model
       bench, CI run of 79ce972).
   * - R26
     - The loop bench at 220 pF with an ideal feed, still regulating at 1.249 to 1.251 V, gives 36.7
       degrees at 0.7 uA (tt) and 30.4 degrees at 0.38 uA (ss_0C), against 64.8 and 75.5 degrees at
       the locked points. With 1 Mohm beside the feed it gives 41.1 degrees at tt. The rectifier's
       output conductance probably covers the gap, but no bench shows it.
     - Medium
     - A least shunt current in regulation, which the armed rest of R19 sets, or the rectifier's
       measured output conductance beside the feed.
     - Own row on the phase margin at the lightest feed that still regulates at each corner, at
       least 45 degrees.
     - Met: at the lightest feed that still regulates, 1.5 uA at tt and ss_0C, the margin with 220 pF is 83.3 and 79.7 degrees (own row ``light_feed_phase_margin``, schematic). At ff_70C no feed below 2 uA regulates, since the armed rest draws about 1.9 uA at 1.2 V there, and the margin at 2 uA is 96.3 degrees.

Review of the clamp by level
----------------------------

The regulator that clamps by level was given, as a netlist with a page of intent and its first
ideal-feed figures, to one fresh reviewer with the specification, the plan and the earlier
findings. The reviewer worked the plan's cases by hand for about twenty minutes and stopped at
five faults. Nothing was simulated for the review. Each finding was then run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R27
     - Cold start from an empty 220 pF at -12 dBm. The hold works only where the steering pair has
       headroom, above about 0.5 to 0.8 V, so below that the Miller capacitor couples the shunt on
       and VSTORE stalls at 0.35 to 0.5 V. The 10 pF charge from 0.3 V at ss_0C meets the same gap.
     - High
     - A hold needing one nMOS gate-source voltage, and a power-on clamp of the shunt gate.
     - ``arrival_cold_start`` at every corner; the model bench's 10 pF charge on transistors
       (``model_charge_time``).
     - Not seen: EN asserts after 40.9 to 43.6 us with 6 uA into 220 pF. In the 10 pF charge at
       ss_0C the shunt gate follows VSTORE up to 0.29 V until the steering pair conducts at about
       0.6 V, and the shunt stays off; the hold then pulls the gate down against the Miller
       capacitor, which loads the store with about 4 uA (probed run, design notes, charging time
       at ss_0C with the drawn blocks). The model carries that load in its node capacitance, and
       the transistors charge 10 pF within 0.8% of the model at every corner. No change was made
       to the circuit.
   * - R28
     - The arming flag needs 130 to 400 ns to flip, while a surge passes from the arming level to
       the set point in 40 to 55 ns, so every start below the arming level meets the surge
       disarmed. Its levels also missed the plan's window (1.097 V at ss_0C).
     - High
     - A tap of its own at a 1:1 ratio, a rate-boosted tail and a tap switch for hysteresis.
     - Own rows from 0.86 and 1.05 V presets; own row ``regulator_arming``.
     - Partly taken: the surge path needs no arming, so starts below the arming level are caught
       (1.209 to 1.276 V). The arming sink was trimmed so the flag arms at 1.105 to 1.199 V at the
       three corners. The flag stays slow, since it only sets the rests.
   * - R29
     - The armed rest is set by the follower's current and by the shunt's drain-induced barrier
       lowering, not by the replica: 1 to 48 uA, where the plan asks for about 1 uA, so the loop
       bench's 2 uA point and the -17 dBm steady state lose regulation.
     - High
     - A sense device on the shunt gate at the shunt's drain voltage, or a fixed follower bias and
       a cascoded replica.
     - ``loop`` and ``light_feed`` operating points; ``low_range_vstore`` at -17 dBm.
     - Confirmed and sized down: the first replica gave 18 uA, and the kept one 0.4 to 4 uA over the
       corners. The sense device was built and not kept (design notes, clamp by level). At ff_70C
       the 2 uA feed settles near 1.19 V on the rest; the loop rows are met at every point.
   * - R30
     - The push is a one-way charge pump on a pair that sees the tap in weak inversion: 40% of its
       gain at the set point, 0.64 pC delivered by 35 mV above it, up to 0.3 pC after the peak with
       nothing to release it.
     - High
     - A path proportional to level with the rate boosting its tail, a release from a falling
       rate, and a steering node with a short memory.
     - ``storage_clamp``, ``clamp_low_range``, the own clamp rows, ``arrival_undershoot`` and
       ``arrival_settling``.
     - Partly taken: the push gain was split so its mirror moves within the surge, and an armed rest
       on the steering pair shortens its lag. No release was built. Every clamp and arrival row is
       met at every corner (figures above).
   * - R31
     - The candidate adds 105 nA of standing current, so the quiescent current comes to 305 to
       325 nA against 350 nA.
     - High
     - NB-derived sinks, a smaller steering rest and arming tail, and a rest bias switched by the
       flag.
     - ``quiescent_current`` and ``iq_peak`` at tt.
     - Met without change: 294.7 nA at 1.0 V and 308.9 nA at the peak (tt, extracted core and
       schematics).

Findings after landing
----------------------

Faults that later benches found in the landed macro, each with the row that now answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 20 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Status
   * - R32
     - Empty 220 pF filled by 2 or 20 uA, ss_0C: EN rose at 0.51 and 0.61 V.
     - High
     - The bias-ready flag also waits for PB to conduct.
     - ``fill`` bench: ``fill_switch_off``, ``fill_enable``, ``fill_enable_fast``.
     - Met at every corner (CI run of ae6bab7).
   * - R33
     - Store ramped through the trips at 1 mV/us, 30 samples a corner: EN chattered at the rising trip in 9 of 90.
     - Low
     - Half of each tap switch follows the first inverter.
     - ``threshold_slow_ramp``.
     - Met in all 90 samples (CI run of ae6bab7).
   * - R34
     - Store brought down from 1.30 to 1.0 V, tt: the regulator stayed armed, 552 against 350 nA.
     - Medium
     - The regulator disarms above 1.0 V (1.047 V at tt).
     - ``quiescent_current_from_above``.
     - Met: 295.5 nA (CI run of ae6bab7).
