Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix taken. Figures
come from transistor schematics run with ``signoff sim`` unless a note says otherwise.

Rectifier
---------

Bypass at the AC node
   Bypassing the middle-rail stacks at the device beside the AC node, with a gate at a full rail,
   cut the output at ss_0C to 0.63 uA at 4% efficiency (held 0.6 V, ideal 0.6 V drive), against
   2.1 uA at 38% for a bypass beside V1. The cause was not isolated. The bypass beside V1, of the
   same type as the device it shorts, is used.

Low range barely above the high range
   Behind the match the low range gives about the same storage voltage as the high range at ss_0C
   (1.372 V against 1.408 V at -17 dBm, rectifier alone). The high range's higher input resistance
   raises the drive across the tank and cancels the bypasses' lower on-resistance. Still open.

Match tuner oscillated
   The first estimate from the input admittance oscillated because the input resistance moves from
   6 to 80 kohm with drive. Fixed with damped steps, at most four, and a 3 x 3 grid after them.

Current not monotonic in the storage voltage
   Under the match the output current is not monotonic in VSTORE, because the rectifier's input
   capacitance moves with VSTORE and detunes the tank. The tuner therefore maximises the current at
   a held 1.0 V.

No burst at -12 dBm
   The burst bench (10 pF at 0.95 V, -12 dBm, low range, 100 kohm on VOUT) gave no burst: EN rose
   once and VSTORE then sat at the regulator's 1.25 V. The rectifier delivers 17 to 23 uA at a
   held 1.0 V from -12 dBm, about twice the 10 uA that the load takes, so the tag is powered
   continuously. A burst needs the supply at 0.86 V below the load's 8.6 uA less housekeeping.

Regulator and bias
------------------

Operating point at 2.6 V
   The regulator's first operating point settled with VSTORE at 2.6 V. The bias core sat in its
   zero-current state, and a gate pull-down tied to VREF drew more than the OTA's tail. The
   pull-down now mirrors from PB, and benches that start from an operating point give the bias
   core a ``.nodeset``.

Regulation at 1.38 V at ff_70C
   The OTA's mirror diodes ran at about 30 mV of drain voltage, below saturation, so the output
   copied 1.6 times too much. The mirrors are now 1u/8u.

Miller capacitor steals the cold-start current
   With an empty 220 pF charged by 6 uA, the Miller capacitor drives its current into the shunt
   gate while the OTA is starved. Without a hold the gate rose to 0.4 V, the shunt took 5.2 uA
   and VSTORE stalled at 0.38 V (tt). A 0.5 pF capacitor now feeds a 1:8 mirror that sinks twice
   the Miller current from the gate, released near regulation by a small copy of the shunt.
   VSTORE then reaches 1.1 V in 41.9 us (tt, ideal 40.3 us), with the shunt under 6 nA.

Hold mirror leakage
   The hold mirror's copies leaked tens of nA at ff_70C. A stacked device and long copies fixed
   it. A short-channel stack device then blocked the hold at low VSTORE, so it is 8u/2u.

Loop-break inductor
   A 1e6 H break inductor loaded the tap at low frequency and bent the phase at DC. It is 1e12 H.

Field arrival outruns the regulator
   The clamp bench reached 1.56 V at tt: the 40 nA OTA and the Miller capacitor cannot turn the
   shunt on as fast as the high range charges 10 pF at 0 dBm, and a feed step of 2 to 500 uA on
   10 pF overshoots to 1.48 to 1.55 V. Still open.

Detector and switch
-------------------

Slow rising edge
   The first stage's output swung rail to rail, giving 2.2 us of rising delay. Diode clamps at a
   quarter of the mirror's W/L and a 40 nA tail brought it to 0.43 us, still above the 0.3 us
   budget.

Early EN at start-up
   Until the bias core runs, PB sits near 0 V, so every PB copy is a strong pull-up. EN rose at
   VSTORE = 0.18 V at ss_0C and at 0.88 V at ff_70C, with VOUT following. A bias-ready flag (four
   PB units in series against one NB unit) now holds the first inverter's output low until the
   bias runs, with a balanced second inverter and two 25 fF start-up capacitors.

EN chatter at the rising trip
   A slower tap switch let EN chatter at the rising trip at ff_70C: closing the load switch dips
   VSTORE by charge sharing before the tap moves to T_FALL. The tap switch must stay faster than
   the load switch turns on (0.5u/0.5u).

Double EN edge in the threshold bench
   Without a storage capacitor the 10 kohm source let the load switch's turn-on dip VSTORE by
   60 mV, and EN crossed back through half its supply for a few nanoseconds in 12 of 30 samples at
   tt. The bench now carries the 10 pF storage capacitor that every transistor bench uses.

Simulator
---------

Values lost between runs
   In ngspice's control language a ``meas`` result or a ``let`` vector lives in one run's plot and
   is gone after the next analysis, and deck parameters are not visible there. Values are carried
   in ``set`` variables, and parameters reach the control section through ``.csparam``.

Comparisons read as redirection
   ``<`` and ``>`` in a ``let`` line are taken as output redirection. ``lt`` and ``gt`` are used.

Steady state at regulation
   At -17 dBm and tt the low range is held by the regulator. A free run preset at the found
   point falls by 2% in 0.3 us while the slow loop settles, so it cannot confirm the figure within
   the run budget. The RF benches therefore take their figure from held runs: a positive surplus
   current at a held voltage proves the steady state above it.

Timestep too small
   ngspice stopped with 'timestep too small' at ff_70C and in 3 of 30 samples of the detector's
   bench with ``method=gear``. The detector's block bench uses the default method.
