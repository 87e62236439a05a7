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
   Behind the match the low range gave about the same storage voltage as the high range at ss_0C
   (1.372 V against 1.408 V at -17 dBm, rectifier alone). The tank's tuning moves with the corner
   and with the range. Cm is a cap_cmim, 10% larger at ss_0C and 10% smaller at ff_70C, and that
   moves the tank by about 4% in frequency, more than its bandwidth: with Cm scanned at -20 dBm
   the best Cm side was 8.5 um at ss_0C, 8.85 um at tt and 9.3 um at ff_70C. The low range also
   has 1.4 to 1.7 fF more input capacitance than the high range at tt and ss_0C (0.4 fF at
   ff_70C), because the bypassed device's gate then sees its channel tied to a rail. Where the
   tank is tuned above resonance (ss_0C) the range with less capacitance gets more drive, and
   where it is tuned below (ff_70C) the range with more. At the same ideal drive (0.65 V, VSTORE
   held at 1.1 V, ss_0C) the low range gave 1.50 uA against 0.64 uA, so the bypasses work, and
   the middle-rail bypasses' weak drive is not the cause. Capacitors on the stack midpoints that
   narrow the gap help the low range at -20 dBm and cost the high range its lead at -3 dBm by the
   same mechanism, so both own rows cannot be met at a detuned corner by the gap alone. The
   bypassed devices were made twice as wide as the kept ones and the bypasses three times, which
   gave the high range at least 2 points of margin at -3 dBm and the lead at -3 dBm at tt and
   ss_0C. Still missing: the low range's lead at -20 dBm at ss_0C (0.864 against 0.930 V) and the
   high range's lead at -3 dBm at ff_70C (18.13 against 18.29%), both from make pce-sweep.

High range behind the low range at -3 dBm
   On the first extracted core the high range gave 0.12 to 0.15 points less PCE than the low
   range at -3 dBm into 10 kohm at every corner (17.84 against 17.97% at tt, make pce-sweep).
   At -3 dBm the rectifier is fed by a current-limited tank, about 95 uA whatever VSTORE, and at
   0.95 V the reverse voltage that the stacks block is too small to matter. Under an ideal 1.0 V
   differential drive at tt both ranges converted 53.8 to 53.9% of their input power, the low
   range giving 71.5 uA and the high range 62.1 uA. The stacks neither cost nor gain efficiency
   there, and behind the match the comparison is set by how each range loads the tank.
   Attempts, each on copies of the extracted netlist with the devices resized and Cm rescanned by
   the tuning rule (largest output current at -17 dBm, low range, held at 1.0 V, tt), compared by
   the held current at -3 dBm near the 10 kohm point and at -20 dBm near the 1 Mohm point. These
   runs used the rectifier alone behind the match with VSTORE held, in scratch decks written like
   bench/current_sweep.sp and not kept:

   1. Bypassed devices twice and the bypasses three times the kept device (the drawn core above):
      high range behind by 0.35 to 0.44 uA at -3 dBm at every corner.
   2. Bypassed devices 3, 4 and 6 times the kept one, bypasses unchanged, Cm retuned each time:
      at 4 times the high range led at -3 dBm at tt and ss_0C but trailed at ff_70C (-0.05 uA),
      at 6 times it led at every corner, and in both cases the low range lost its lead at
      -20 dBm at ss_0C (-0.22 and -0.06 uA). The wider device adds input capacitance in both
      ranges, and the retuned tank then favours the range with less at ss_0C.
   3. Bypassed devices 8 times the kept one and the bypasses halved (1.5 times): on the redrawn
      core, still with 1.0 pF coupling capacitors, the high range led at -3 dBm by 0.35 to 1.26 uA and the low range at -20 dBm by 0.11
      to 0.86 uA at every corner. The stacked device now adds only an eighth to the high
      range's resistance, and the smaller bypass still shorts a device that a weak signal leaves
      barely on, while its smaller off capacitance no longer loads the midpoints in the high
      range.

   The third is drawn. The wider stacked devices raised each coupling capacitor's inner node to
   about 0.11 pF on the extracted core (from 0.064 pF), so the coupling capacitors grew from
   1.0 to 1.26 pF to stay above ten times their node, and Cm fell from 7.7 to 5.89 um side (make
   tune-extracted). On that core make pce-sweep gives the low range 1.046, 1.037 and 0.937 V at
   -20 dBm into 1 Mohm against 1.016, 0.793 and 0.866 V, and the high range 18.22, 16.89 and
   19.18% at -3 dBm into 10 kohm against 17.91, 16.43 and 19.01%, at tt, ss_0C and ff_70C. The
   low range's output at -17 dBm, held at 1.0 V, tt fell from 7.6 to 6.3 uA.

Sign of the held current
   The rectifier's block bench first read the output current with the wrong sign in its held
   runs. It was corrected, and the RF benches take the surplus as the current into the hold
   source.

Held runs after a failed operating point
   At ss_0C the highrange bench gave 5.45% at -6 dBm into 20 kohm. Two of its held runs (1.021 and
   0.996 V) showed a sink of about 0.7 mA, and in both ngspice's gmin and source stepping had
   failed and the operating point came from its transient fallback, which left the shunt partly
   on. The secant then bracketed the steady state below 1.0 V, and the free run fell to 0.52 V.
   The same held voltages converged in other runs (3.99 uA at 1.0 V, -17 dBm, low range, ss_0C).
   The failures sit between about 1.0 and 1.2 V at ss_0C, where the tap's loop through EN has
   two states for the solver to fall between. The RF benches now preset the detector's tap to
   t_rise below 0.98 V and to t_fall above, for the operating point only, and 920 held points
   from 0.30 to 1.32 V at three corners converge with no fallback. The highrange point at ss_0C
   and -6 dBm gives 24.7% (rectifier extracted). A shunt on every node (``.option rshunt``) also
   converged but pulled the divider taps 0.5 to 0.9% low through the resistors' internal nodes at
   100 Gohm, and at 100 Gohm and 1 Tohm it admitted a false state with EN half on. The clamp and
   arrival benches, whose presets lie outside the window of that state, keep 1 Tohm.

Coarse match grid
   The tuner's 3 x 3 grid steps the tank capacitance by 4%, while the loaded tank's bandwidth is
   about 6%, so the chosen Cm could sit a third of the bandwidth off. A scan of Cm in 1% steps at
   the chosen inductance now follows the grid.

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
   continuously. A burst needs the supply at 0.86 V below the load's 8.6 uA less housekeeping,
   which is under 11.5% efficiency at -12 dBm.

   Three resizings were tried on the rectifier alone, each with the match tuned again at -17 dBm
   (held storage node, tt). Devices at 0.3u/0.6u gave 15.0 uA at 0.86 V and -12 dBm; devices at
   0.15u/0.3u gave 14.0 uA; the same with 30 fF coupling capacitors gave 13.7 uA. Once the match
   is tuned again the output is limited by the source, not by the devices, and the rectifier
   converts 21 to 35% whatever its size. The smallest version also drops the high range's
   efficiency at -3 dBm from 14.8% to 6.5%. Removing 1 uA at -12 dBm costs about 1.1, 1.8 and 2.6
   points of high-range efficiency at -3, -6 and -9 dBm. The burst row and the high-range rows
   cannot both hold with this topology and one match, so the first-cut sizing is kept and the
   burst rows stay pending.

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

Shunt took the cold start's current
   The model bench's first runs showed the cold start on transistors far slower than the
   rectifier's current allows. With an ideal 20 uA into an empty 220 pF and RF off, EN asserted
   after 39.8 us at tt and 39.9 us at ss_0C, against 11 us of charging alone. The Miller
   capacitor coupled the shunt gate up to about 0.33 V (tt), and the shunt took most of the
   current. The hold's release, a copy of 1/20 of the shunt, let the hold go as soon as the gate
   neared its threshold. The release is now 1/80 of the shunt (0.5 um), and EN asserts after
   13.1, 12.9 and 13.2 us at tt, ss_0C and ff_70C. The arrival bench's 220 pF case then peaks at
   1.413 and 1.503 V at tt and ss_0C instead of 1.398 and 1.477 V, and its field-return case,
   which no row bounds, at 1.359 and 1.430 V instead of 1.295 and 1.366 V. Variants run on copies
   of the regulator with the same feeds, none kept:

   * a limiter 40 or 100 times stronger: EN after 22.1 and 24.1 us at tt;
   * no release: 13.0 us, but the field-return case peaks at 1.391 V at tt;
   * a strong limiter and no release: 12.8 us, field return 1.52 V;
   * a longer release (0.5u/0.5u and 0.5u/2u): 57 and 58 us;
   * a pull-down on the shunt gate while EN is low: 10 pF charged by 22 uA from 0.3 to 0.95 V in
     0.52 us, but nothing then stops a field arriving below the threshold until EN rises, and the
     field-return case peaks at 1.86 V at tt and 1.95 V at ss_0C.

The shunt limits the storage node's slew below the set point
   The shunt gate follows a rise of VSTORE almost one to one through the Miller capacitor, and
   its sinks take it down again at only tens of mV/us. Any rise faster than about 0.1 V/us
   therefore turns the shunt on once the gate passes about 0.3 V, wherever VSTORE is. With 22 uA
   into 10 pF from 0.3 V and RF off, VSTORE rises freely to about 0.63 V and then climbs at about
   0.1 V/us, reaching 0.95 V after 2.83 us at tt against 0.35 us of charging alone. The same
   coupling is what turns the shunt on when a field arrives while EN is low, which the arrival
   rows depend on, and the rates of the two cases overlap: a 0 dBm field into 220 pF rises at
   about 0.55 V/us, -12 dBm into 10 pF at about 2.2 V/us. A 220 pF store at -12 dBm rises at
   about 0.1 V/us, at the edge of the limit, which is the 2 us lost in the cold start above. Not
   fixed. It is why the model's charging-time row misses (see the model). The ideal-feed runs of
   this note and the one above came from decks on copies of the regulator that are not kept; the
   model bench's 10 pF charge at -12 dBm is the kept case.

Loop-break inductor
   A 1e6 H break inductor loaded the tap at low frequency and bent the phase at DC. It is 1e12 H.

Field arrival outruns the regulator
   The clamp bench reached 1.56 V at tt: the 40 nA OTA and the Miller capacitor cannot turn the
   shunt on as fast as the high range charges 10 pF at 0 dBm, and a feed step of 2 to 500 uA on
   10 pF overshoots to 1.48 to 1.55 V. At 0 dBm the rectifier is a current source of 113 to
   128 uA, so 10 pF rises at about 11 mV/ns and crosses 1.20 to 1.32 V in about 11 ns. With 2 pF
   of Miller capacitance the shunt gate needs about 0.5 pC in that time (about 50 uA), while a
   device driven only by the 0.12 V rise of VSTORE raises its resting current 16 to 30 times.

   Fast paths tried on a copy of the regulator, none kept:

   * a stack of two or three pMOS diodes from VSTORE to the shunt gate: the three-stack reaches
     100 uA at 1.29 V at tt, 0.92 V at ff_70C and not by 1.5 V at ss_0C, a spread far wider than
     the 70 mV window;
   * a rate detector with a gain chain (5 to 10 nA at rest): it fires at 1.37 to 1.44 V, then
     latches and pulls VSTORE down to 0.55 to 0.9 V;
   * a separate fast comparator on VREF and T_REG with a self-biased tail and a 3 um shunt:
     1.335 V at tt and 1.367 V at ss_0C, but 146 nA more quiescent current, and regulation at
     1.13 V at ff_70C where its tail reaches 2.8 uA;
   * a slew booster on the OTA's tail with no static current: the peak stays at 1.55 V.

   The kept fast path senses the rise through a capacitor into an nMOS diode held at an armed
   rest current, subtracts a dead zone of one armed unit, and mirrors the rest into the shunt gate
   with a gain of 20. It is armed only with EN high and VSTORE above about 1.17 V, so cold start
   and the quiescent current at 1.0 V do not see it. In the CI run the clamp bench peaks at
   1.332 V at tt, 1.369 V at ss_0C and 1.277 V at ff_70C (extracted core, other blocks
   schematic), and the arrival bench's 10 pF case at 1.327, 1.360 and 1.292 V.

   The wake-up is bounded by the diode's law, not by the capacitor: a rise must lift the rate
   node by n vt ln(i/irest) before the copy reaches the microamps that the shunt gate needs
   through the Miller capacitor. With 56 nA of rest at ss_0C that is about 100 mV of VSTORE.
   Variants run on copies of the regulator with the arrival bench (10 pF from 1.20 V), none kept:

   * arming lower, twice the armed bias and a 7.8 pF sense capacitor: 1.298, 1.321 and 1.284 V,
     but after the surge VSTORE recovers only at the OTA's 10 to 20 mV/us through the Miller
     capacitor, so the field-return case ends at 1.188 V at tt against the own row's 1.20 V;
   * a gain of 40 in the pMOS mirror: 1.31 V at ss_0C, and the copies' leakage then holds
     VSTORE at 1.21 V after the ramp;
   * a separate small shunt driven by its own gate node: 1.298 V at ss_0C, then the node keeps its
     charge and pulls VSTORE down to 0.5 V, a latch;
   * the same shunt as a current mirror output: 1.32 V at ss_0C, but its undamped strength pulls
     VSTORE from 1.29 to 0.98 V, under the falling threshold;
   * a release that pulls the gate down when the sense current falls below a third of its rest:
     it and the rise path form a relaxation oscillator, and in the field-return case at ss_0C
     VSTORE ends at 2.8 V with the gate held off;
   * a release from the arming comparator through a starved inverter: acts only below about
     1.15 V, so the recovery stays as slow.

   The clamp row and its own low-range and arrival rows stayed pending, and the second phase
   replaced this path with the clamp by level below.

Detector latch half way at the operating point
   Some arrival runs started with EN at 0.3 V and the fast path unarmed, so the same regulator gave
   1.33 or 1.45 V at ss_0C depending on sizes that should not matter. The operating point found
   the detector's latch half way inside its hysteresis. The arrival bench presets EN high where
   VSTORE starts above the rising threshold.

First peak of the arrival bench
   The arrival bench took its first peak as the point where VSTORE first stops rising after
   1.22 V. With the clamp by level the store can rise to its level without a turn, and at ff_70C
   it never passed 1.22 V in the 10 pF case, so the measure failed and voided the run. The first
   peak is now the highest VSTORE up to 2 us, taken where VSTORE first comes within 0.1 mV of it.

Clamp bench length
   The 2 us clamp run took 4.4 minutes at tt. The peak comes within 200 ns, so the bench now runs
   600 ns and averages its settled values over the last 100 ns.

Clamp by level
   The first phase told a strong field from a fast charge by the rate of VSTORE, and the two
   rates overlap. The regulator now decides by level. A pair on VREF and the tap carries the
   current that the store's rise drives through a 0.6 pF capacitor. Below the set point that
   current leaves on the tap side and is mirrored out of the shunt gate against the Miller
   capacitor (hold, no rate cap). Above it, it leaves on the reference side and is mirrored into
   the gate with a gain of 30 (push). An arming pair with hysteresis adds an armed rest: a
   follower holds the gate up at a replica's level, so a surge that starts inside the armed band
   meets a gate already near conduction. The attempts, each on the schematic at ss_0C first, in
   the order they were made:

   1. Steering alone, push gain 20 in one pMOS mirror, no armed rest: the ideal-feed surge from
      0.85 V peaked at 1.237 V, but the clamp bench gave 1.381 V at ss_0C. The preset's sag from
      1.20 to 1.06 V drags the steering node down 0.13 V through its capacitor, and the pair then
      needs another 0.08 V of rise before it carries the surge current, so the push came at
      1.30 V. At ff_70C the push copy leaked onto the gate while its diode's node sat 0.11 V below
      the store, and VSTORE settled at 0.89 V with 130 uA fed. A bias unit now holds that node up.
   2. An armed rest from a replica of a twentieth of the shunt, fed by one unit: the clamp bench
      gave 1.243, 1.240 and 1.205 V at ss_0C, tt and ff_70C, but the rest was 18 uA at 1.2 V,
      since the replica sits at about 0.3 V of drain against the shunt's 1.2 V. The loop bench's
      2 uA point then settled at 1.080 V with no phase margin.
   3. The rest cut to 0.4 to 0.9 uA (replica 1:5, a quarter unit): 1.327, 1.322 and 1.313 V. While
      the sag draws the Miller capacitor's 1.8 uA through the follower, its gate-source voltage
      grows by n vt ln of the current ratio, and the gate drooped 0.13 V.
   4. The rest sensed on a 1/80 copy of the shunt at the gate, against 2 nA: 1.302 and 1.297 V at
      ss_0C and tt. Its comparison node slews at 2 nA and does not catch the sag either, its rest
      spread over the corners as the replica's did (2.9 uA at ff_70C), and it closes a second
      loop around the gate. Not kept.
   5. The push's pMOS diode carried the pair's whole share into the gate of a 10 um copy and moved
      only after the peak. With the gain split 5 by 6 (a 2.5 um diode) the ideal-feed surge from
      1.20 V fell from 1.311 to 1.297 V at ss_0C. More gain made it worse: 5 by 8 gave 1.313 V,
      8 by 6 gave 1.328 V, and 10 by 2 undershot to 1.089 V after the peak of a sagging start.
   6. Two more rest units on the steering pair while armed, with the reference side's sink grown
      by three quarters of them: 1.290 V on the same case, and eight units gave 1.353 V. Four
      units with that sink at 0.6 of the whole rest, so that it leaves a push only about 45 mV
      above the set point, took the loop bench's ramp from regulation (10 pF, 2 uA) from 1.327
      to 1.317 V at ss_0C. Six units gave 1.336 V.

   The kept regulator has the armed rest of attempt 3 and the push and steering of attempts 5
   and 6. A replica of a third of the shunt, for a rest two thirds as large, raised the clamp
   bench's peak at ss_0C from 1.303 to 1.308 V and still left the 2 uA feed below regulation at
   ff_70C (1.196 V), so it was not kept. Its figures are in the README. Two own rows
   stay open. The low range's device voltage is 1.329 V at ss_0C, where the clamp peaks at
   1.305 V and the bypassed stack adds 24 mV. The loop bench's 130 uA ramp from regulation at
   2 uA peaks at 1.325 to 1.329 V at tt and ss_0C: from a steady store the steering pair's rest of
   60 nA lets its node rise about 80 mV before it carries the 0.6 uA that a 1 V/us rise drives,
   and the attempts above moved that figure by at most 4 mV.

Armed rest against the corners
   The ``arming`` bench ramps the regulator with divider and bias through the arming level at
   10 mV/us to 1.22 V and holds it there. Armed, they draw 0.57 uA at ss_0C, 0.94 uA at tt and
   4.60 uA at ff_70C, against 0.20, 0.27 and 0.61 uA disarmed at 1.0 V. The replica's rest grows
   with temperature and with the storage voltage through the shunt's drain-induced barrier
   lowering, which the replica at a few hundred millivolts of drain does not see. At ff_70C the
   feed of 2 uA therefore no longer regulates at 1.25 V but settles near 1.19 V on the rest,
   which the loop and light-feed benches' operating points show. The plan's 1 uA at every corner
   would need a replica at the shunt's drain voltage, and attempt 4 above did not give one.

Arming levels
   The first arming sink of a quarter unit armed at 1.113, 1.138 and 1.204 V at ss_0C, tt and
   ff_70C, above the plan's window at ff_70C. A sink of 0.235 unit arms at 1.105, 1.132 and
   1.199 V and disarms at 0.822, 0.946 and 1.059 V (``arming`` bench, no mismatch).

Arming latch half way at the operating point
   The loop bench's 2 uA point at tt settled at 1.116 V with a phase margin of -57 degrees: the
   operating point put the arming latch half way, where its own positive feedback lies inside the
   measured loop. Nodesets on the latch's nodes only moved the failure, to ss_70C (1.050 V) and
   ff_0C (-51 degrees) at the corner crossings. A transient at those points from 1.25 V with the
   latch left free regulated at 1.250 and 1.238 V with under 3.5 mV of ripple (a scratch deck of
   the loop bench's blocks and feed, not kept). Regulation at the set point leaves the regulator
   armed, so the loop and light-feed benches now force the flag on with a source on its node, as
   the plan asks of the loop bench. The light-feed bench had failed the same way at ff_70C: its
   operating points solved from nothing drew 1.66 uA at 1.188 V where its sweep from above drew
   2 uA at 1.182 V, and its secant search for the feed's operating point stopped with an error.

Regulator's state at the clamp bench's preset
   Preset disarmed at 1.20 V, the clamp bench peaked at 1.299, 1.295 and 1.242 V at ss_0C, tt
   and ff_70C, against 1.287, 1.272 and 1.219 V preset armed. The sag to 1.06 V comes before the
   arming pair has armed, so the armed rest is missing when the surge arrives. A store at 1.20 V
   has passed the arming level on its way up at every corner, so the clamp bench, the RF held runs
   and the current sweep preset the regulator armed from 1.20 V and disarmed below.

Clamp runs from low presets
   From 0.86 V the clamp bench's 1.1 us run ended with VSTORE still rising (peak at 1.10 us at
   ss_0C), so its figure was only a lower bound. Runs from presets below 1.1 V last 1000 periods
   longer, 2.2 us, and then end on the regulated level (1.209 V at ss_0C). Their run time is a
   known issue (README, known issues).

Held runs with the shunt on
   With the clamp by level, the model bench's steady state at -17 dBm gave 1.078 V at ss_0C
   against the model's 1.257 V. Its held run at 1.1 V showed 94 uA sunk: the operating point from
   nothing had left the arming latch half way with the shunt on. The RF benches' held runs and the
   current sweep now preset the regulator disarmed, as a store charging from below arrives, and
   above the arming level the arming pair flips it within the run. The same point then gave
   1.256 V, against the model's 1.256 V.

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

Pull-up of the switch's gate
   An always-on weak pull-up on the switch's gate drew 370 nA with EN high at 1.32 V. A version
   gated by EN only doubled the driver's pMOS, so it was removed. The 40 fF capacitor from VSTORE
   to the gate keeps the switch off on a 1 us ramp, and the driver holds it off once EN is a
   valid low.

Double EN edge in the threshold bench
   Without a storage capacitor the 10 kohm source let the load switch's turn-on dip VSTORE by
   60 mV, and EN crossed back through half its supply for a few nanoseconds in 12 of 30 samples at
   tt. The bench now carries the 10 pF storage capacitor that every transistor bench uses.

EN chatter at ff_70C over mismatch
   In the first CI run with 30 samples at every corner, one ff_70C sample gave two EN pulses at
   the rising trip. The first inverter's output crawls through mid-rail at 2 mV/us, and the
   unstarved inverter after it drew about 1.5 uA there (1.8 uA measured in its pMOS). Through the
   bench's 10 kohm that dips VSTORE by 10 mV, the tap by 4 mV, and the comparator turns back, a
   slow relaxation with a period of about 0.6 us. A real rectifier is a current source, so the dip
   would only be deeper. Longer devices in that inverter and the switch driver moved the failure
   to another sample, and a weak latch from enable_bar back to the first inverter broke three
   ss_0C samples at the falling trip. One NB unit in series with the inverter's nMOS bounds the
   crowbar, and all 90 samples give one edge each way. Two units, for half the added delay, let
   three ss_0C samples chatter again. EN now rises about 1 us later (1.46 us of rising delay at
   ss_0C in the burst bench), which moves the threshold by about 2 mV on the bench's ramp, and the
   burst bench runs up to 9 us so that two bursts fit at ss_0C. The price shows on the arrival
   bench's 220 pF case from 0.95 V, where the fast path waits for EN: 1.477 V at ss_0C and 1.398 V
   at tt in the CI run, against 1.298 and 1.239 V before. Arming the fast path from a bias-ready
   flag instead of EN is the next candidate.

Delay budget dropped
   The plan gave the detector 0.3 us of delay at 20 mV of overdrive so that a burst keeps VSTORE
   at or above 0.60 V. While EN is still high after the falling trip, the load's net discharge
   must fit in 10 pF times 0.25 V. The detector alone gives 0.43 to 0.47 us, and EN rises about
   1 us later still since the crowbar is bounded (EN chatter at ff_70C over mismatch, above). The
   burst bench measures that floor itself at every corner on the extracted core. In the CI run of
   dcfe58c it counts two bursts at tt and ff_70C and one at ss_0C, and at ss_0C, with 0.63 us of
   falling delay, VSTORE stays at or above 0.672 V. Since the function rows show directly what
   the budget was set for, the budget was dropped. The rising delay still sets the length of the
   burst run, whose run time is a known issue (README, known issues).

Early EN on a store filled by a current
   An empty 220 pF filled by a constant current, with every node starting at 0 V and VREF arriving
   through 10 kohm, raised EN at 0.508 V with 2 uA and at 0.608 V with 20 uA at ss_0C, and VOUT
   followed VSTORE (fill bench, ``signoff sim`` on the four drawn blocks extracted). tt, ff_70C and
   ss_70C were clean. The start-up and wake benches ramp VSTORE as a voltage and did not show it,
   and neither did a fill that starts from an operating point, which bleeds away the charge that
   VREF's arrival couples into the comparator's first stage.

   The cause is the bias-ready flag. On a rising store the bias core is slow to start: the kick
   lifts NB, but the eight-unit branch, degenerated by its resistor, carries about 45 nA, and PB's
   gate load of about 30 units (about 1.3 pF to VSTORE, from the rate at which 45 nA moves it) must
   fall by 0.3 V before the PB diode conducts. PB stays within 60 mV of VSTORE up to a store of
   about 0.6 V. NB alone pulled ``unready`` low, so the flag read ready while every PB copy in the
   detector was starved. ``second`` then stayed near 0 V against the mirror copies of a ``first``
   lifted by VREF's arrival, and ``third`` rose on its own PB unit until the output inverters
   asserted EN.

   A second flag now holds ``unready`` high through a pMOS until a PB unit outruns a thirty-second
   of an NB unit. The first try compared PB with a quarter of NB, like the first flag. On a 20 uA
   fill the kick's hold capacitor lags the store, so the kick still lifts NB to 27 times PB at 1.0 V
   at tt, where PB already carries 29 nA, and the quarter held EN back to 1.194 V at tt and 1.262 V
   at ss_70C, against 1.059 and 1.060 V before. A thirty-second gives 1.062 and 1.111 V, and it
   still sees the starved state, where NB ran 480 to 7200 times PB at a store of 0.5 to 0.6 V. With
   the fix and the tap change below, the first EN comes at 1.011, 1.017 and 1.001 V on the 2 uA fill
   (tt, ss_0C, ff_70C), and from 0.993 to 1.045 V over 30 mismatch samples at tt and at ss_0C. The
   quiescent current at tt is 295.5 nA in the CI run of f4bf76b, against 294.2 nA in that of
   a30bfa5.

   On the 20 uA fill at ss_0C the bias core runs only from about 1.1 V, so EN first rises at 1.293 V
   (1.249 to 1.318 V over 30 samples), where the regulator's clamp slows the store. That is set by
   the bias's start-up, not by the detector. A start-up that pulls PB down directly (an nMOS from PB
   to ground, driven by an inverter on the kick's hold node) was tried on a copy of the extracted
   bias. The core then ran from 0.48 V, but the overdriven PB copies in the regulator let its sinks
   take the steering current, the shunt gate followed VSTORE to 0.43 V and the shunt took most of
   the fill, so it was not kept. The whole macro behind the match at -12 dBm, ss_0C, from an empty
   220 pF with 20 kohm on VOUT (the flag alone, commit 58a4779) held EN low for the whole 16 us run,
   in which VSTORE rose to 1.211 V and VOUT stayed under 0.2 mV.

EN chatter on a slow ramp over mismatch
   With the store ramped through each trip at 1 mV/us (threshold bench, ``threshold_slow_ramp``),
   EN rose, fell again 16 to 60 ns later and rose once more 0.05 to 1.6 us later in 3 of 30
   samples at tt, 5 at ss_0C and 1 at ff_70C, every time at the rising trip. Adding the detector's
   PB-ready flag had already moved the mismatch draws so that one ff_70C sample of the 2 mV/us
   rows did the same in the CI run of 58a4779. At 1 mV/us the comparator has under a millivolt of
   overdrive at the tap when EN rises. The tap followed EN and enable_bar, and enable_bar falls
   slowly through its starved nMOS, so for a few hundred nanoseconds the EN inverter and the
   switch's driver draw crowbar current, and then the switch's gate and VOUT draw charge. Through
   the bench's 10 kohm that dipped VSTORE by 3 mV before EN crossed half its supply and by up to
   33 mV after (ss_0C and ff_70C samples probed), enough to turn the comparator back before the
   tap had reached t_fall.

   A hold on the first inverter (one PB unit onto ``third`` through a pMOS gated by enable_bar)
   cleared tt and ff_70C but left 6 of 30 ss_0C samples chattering, since there ``second`` had
   already turned back before enable_bar fell. The kept fix drives the tap switches' pMOS half
   to t_rise and nMOS half to t_fall from ``third``, so the tap starts for t_fall as soon as the
   first inverter turns, about 0.4 us before EN at ss_0C. All 90 samples at 1 mV/us and all 90 at
   2 mV/us then give one edge each way (CI run of f4bf76b). At ff_70C without mismatch the rising
   trip of the 2 mV/us bench moved from 0.981 to 0.979 V and the hysteresis from 0.137 to 0.133 V
   against the CI run of 58a4779, since EN now follows the trip sooner.

Drawn core
----------

Extracted core far below the schematic
   The first drawing of the core gave 0.29 V, then 0.43 V, at -17 dBm in the rect bench against
   1.29 V on the schematic. The a1p and a1n tracks ran side by side in antiphase (12.9 fF between
   them), about 40 fF of differential input capacitance on a tank of about 147 fF. The tracks are
   now grouped by phase, the coupling capacitors sit in one row above the core, and Cm was scanned
   on the extracted core.

Cm of the drawn core
   After the rectifier's devices were widened, the drawn core with the schematic's Cm (8.59 um)
   gave 0.30 V at ss_0C in the rect bench. Cm was scanned on the extracted core at -20 dBm, low
   range (``signoff sim signoff/hakus_rect.toml rect --at pin_dbm=-20``): 7.4, 7.7 and 8.0 um gave
   0.97, 1.15 and 1.09 V at tt, 1.20, 1.05 and 0.45 V at ss_0C, and 0.65, 0.90 and 1.04 V at
   ff_70C. The peak at tt, 7.7 um, was used. Cm now comes from ``make tune-extracted``, which
   scans it on the extracted core by the tuning rule of the schematic (-17 dBm, low range, held at
   1.0 V, tt). Its peak is flat: with the 1.0 pF coupling capacitors it was within 0.1% between
   6.07 and 6.16 um, and a second scan after drawing 6.07 um picked 6.16 um. One scan is run after
   a change to the core, and its pick is drawn.

Layout fault patch broken by a new Cm
   The planted layout fault is a patch to the capacitor table of the drawing script, and its
   context held the Cm entry, so each new Cm from make tune-extracted stopped it from applying.
   Cm and the middle-rail capacitor now head the table, away from the patched line.

Well ties too short for tall devices
   With the stacked pMOS 32 um wide in one finger, LU.a found P+ in the n-well more than 20 um
   from a well tie, since the ties were 3 um long at the terminal end. Each row's well ties are
   now as long as its tallest device.

Floating capacitor plates in LVS
   Two coupling capacitors and the middle-rail capacitor came out floating. A Metal4 riser was
   drawn from the wrong end and missed its via, and a wire that only touched the cap_cmim's
   TopMetal1 plate, 0.01 um larger than the MIM, was not connected in Magic's extraction. Wires now
   overlap the plate by at least 1 um.

DRC on the first drawing
   M1.d (terminal pads too small), M4.c1 (the riser above) and TM1.b (a notch beside the
   middle-rail capacitor). The kit's MOS PCells draw no gate contact, so the script draws the
   poly pad, contact and Metal1 itself.

Regulator, divider and bias drawn
---------------------------------

Via arrays at the wide spines
   DRC V2.b1 failed where the regulator's 2 um VSS and VSTORE spines meet their tracks: the Via2
   arrays were spaced 0.22 um, and arrays larger than 3 by 3 need more. They are now spaced
   0.29 um.

Well ties along the regulator's VSTORE well
   LU.a found pMOS in a 36 um VSTORE well more than 20 um from a tie, since the ntap1 columns
   stood only at the well's ends. A column now stands every three or four devices.

Label pin past its track
   Pin.f_M3 failed on NB, whose track has one connection and is only 0.6 um long, so the 1 um
   label pin stuck out past it. Labels are clipped to their track.

Replica ratio from finger widths
   With the shunt in 2.5 um fingers and its replica (XM58) in 4 um fingers, the replica's 1:5
   ratio drifted and the level held at 2 uA rose by 5 mV in the loop bench at tt. The shunt is
   now drawn with two 5 um fingers a device and the replica with two 4 um fingers, and the level
   is within 1 mV of the schematic's.

Loop ramp peak from the steering node
   The regulator's first drawing put 22 fF on the steering pair's ``above`` node against a 3 fF
   estimate, and the loop bench's ramp peak rose to 1.323 V at tt, about 0.8 mV a femtofarad.
   XM21 now sits over its nMOS devices with the node's track next to VSS and spaced from its
   neighbours, which brings the node to 9.5 fF and the peak to 1.311 V at tt. At ss_0C the peak
   is 1.319 V against 1.32 V (``signoff sim signoff/hakus.toml loop --corner ss_0C``, with the
   regulator, divider and bias extracted), the thinnest margin of the macro.

Arming level of the drawn regulator
   With the regulator first drawn, the arming bench armed at 1.146, 1.129 and 1.206 V at tt, ss_0C
   and ff_70C, above the row's 1.20 V at ff_70C. The alarm and armed_bar nodes carry tens of
   nanoamps and took 10 and 16 fF of wiring against 2 and 3 fF estimated, each worth about 6 mV at
   ff_70C on the 10 mV/us ramp. A narrower disarmed sink (XM51) lowers the level on a slow ramp too,
   and the whole-macro iq bench's 0.2 mV/us sweep to 1.1 V must not arm the regulator, so that level
   must stay above about 1.105 V at tt. The arming pair and the pMOS devices on armed_bar now sit in
   n-well islands of the upper nMOS row, with alarm, armed_bar and armed as short tracks lowest in
   the channel, which brings their wiring to 3.5, 7.6 and 3.1 fF. Less wiring lowers the level at
   ss_0C about three times as much as at ff_70C, so the corners span 92 mV of the row's 100 mV, and
   XM51 is 0.70 um (0.225 unit in all), where the two margins are about equal. The drawn regulator
   arms at 1.130, 1.105 and 1.196 V and disarms at 0.942, 0.813 and 1.057 V (``signoff sim
   signoff/hakus.toml arming`` at each corner, regulator, divider and bias extracted), and arms at
   1.107 V at tt on a 0.2 mV/us ramp. The ramp falls on to 0.6 V, where the slow corner disarms.

Armed rest at 1.0 V on a falling store
   The quiescent-current row's bench approaches 1.0 V from below. Brought down from 1.30 V at
   1 mV/us instead, the whole macro drew 552 nA at 1.0 V at tt against 350 nA (``iq_armed``
   bench), since the regulator disarmed only at 0.942 V and kept its armed rest. A scratch copy
   of the regulator with a 0 V source on each group's supply (schematic, with divider and bias,
   tt) put the armed state's extra draw there at 254 nA: the shunt's rest 130 nA, the four armed
   steering-rest units 72 nA, the follower 33 nA against the OTA's pull-down and the starved
   inverter 20 nA. The macro draws 295.5 nA at 1.0 V disarmed (iq bench, CI run of f4bf76b), so a
   leaner rest would have had to lose four fifths of its draw at 1.0 V; the regulator now disarms above 1.0 V instead. The armed sink
   XM50 grew from 0.05 to 0.1875 unit and XM51 shrank to 0.0375 unit, so arming stays at 0.225
   unit. With XM51 at 4 um long, XM50 at 0.45, 0.55 and 0.65 um disarmed at 0.993, 1.013 and
   1.031 V at tt, and XM50 at 0.75 um with XM51 at 0.15 um lifted the arming level at ff_70C to
   1.218 V, above the own row's 1.20 V (scratch copies of the extracted regulator). XM51 at 0.3 by
   8 um does not. The drawn regulator now arms at 1.131, 1.119 and 1.165 V and disarms at 1.047,
   1.023 and 1.089 V at tt, ss_0C and ff_70C (``signoff sim signoff/hakus.toml arming``), and
   disarms at 1.015 to 1.062 V over 30 mismatch samples at tt. At tt it still arms at 1.107 V on a
   0.2 mV/us rise, and disarms at 1.063 V on a 1 mV/us fall (scratch copy of the arming bench).
   ``iq_armed`` now gives 295.5 nA, the iq rows at tt did not move, and the clamp and arrival
   rows at tt and ss_0C moved by at most 1.4 mV. At ff_70C, where the regulator now arms 31 mV
   lower, the clamp's peaks from 0.86 and 1.05 V fell by 12 and 5 mV (``signoff sim`` of each
   bench, with the regulator, divider and bias extracted). Against the CI run of f4bf76b, that
   of ae6bab7 moved the high-range PCE at -6 dBm at ff_70C from 27.19 to 26.98% and the model's
   agreement at -17 dBm there from 2.15 to 3.84% (limit 6%), where the model's steady state fell
   from 1.157 to 1.137 V and the transistors' stayed at 1.182 V; the cause was not analysed.

Light-feed operating point at ss_0C
   With the regulator, divider and bias all drawn, the light-feed bench's operating points solved
   from nothing failed at ss_0C: gmin and source stepping failed at some storage levels and left a
   solution drawing 2.5 mA, so the secant search for the 1.5 uA feed never settled. With any one of
   the three blocks as schematic it converged. The bench now sets nodesets on the OTA's output,
   tail and mirror near their regulating levels, and every corner converges.

Capacitor pitch of the divider's array
   The divider's first unit capacitor array used a 5.1 um pitch and failed TM1.b in 447 places,
   since the kit's 3.9 um cap_cmim draws its TopMetal1 3.78 um wide. The pitch is 5.45 um, and
   each rail's Metal5 is one sheet a group.

Off-grid via stacks
   The divider's VSS via stacks and tap pads were placed at computed positions off the 5 nm grid,
   which failed 24 shapes on each layer from Metal2 to Metal4 and Via1 to Via4. They are rounded
   to 10 nm.

Whole-macro runs slowed by the resistor bodies
   With the divider, regulator and bias drawn, the first CI run's threshold runs took up to 546 s
   against 57 s, and the low-range runs 480 s against 120 s. Magic extracts the body of each rhigh
   strip as a net of its own, which holds only capacitance (about 9 fF to VSS and 3.4 fF to each
   neighbour) and reaches ground through a 1e15 ohm resistor. The divider has 77 such nets and the
   bias 15. The threshold bench at tt took 24 s with the rectifier alone drawn, 56 s with the
   divider drawn too, and 23 s from the same deck with the body nets removed. Every configuration
   that simulates a drawn resistor string now runs with ``rshunt=1e13``, which gives each node
   0.1 pA/V to ground and brings the threshold run with all four blocks drawn to 32 s.

Gate leakage in the divider's row
   The divider's bench first tied each input device's source, drain and body to VSTORE, which
   puts about 0.9 V across its gate. At ff_70C gate leakage then loaded the taps and the ratio
   error was 1.7%. Each input device is now fed with its share of the pair's tail current, as in
   the regulator and the detector, and the error is 0.05%.

Model
-----

Node current from the operating point
   The storage-node blocks' current is taken from a DC sweep with RF off, as every RF bench starts
   from an operating point. At 1.0 V the sweep gives 0.27 uA at tt with EN high, while the iq
   bench, which waits 300 us, gives 0.23 uA with EN low. A first transient staircase with 12 us
   steps was dropped: the shunt gate takes hundreds of microseconds to settle at a held voltage
   (593 uA after 340 us at 1.27 V, against 464 uA from the operating point). The ss_0C sweep
   prints one garbled record where 0.12 V belongs (0.8 V and 741 uA). The fit drops records
   that break the sweep's order, at most two, and prints each one.

Node capacitance holds part of the shunt's current
   The model's node capacitance came from a ramp of VSTORE at 1 V/us with RF off, which already
   couples the shunt gate up (the shunt limits the storage node's slew, above). At tt the ramp
   gave 4.2 pF, while the fit of forced ramps with the gate probed (attempt 3 below) gave about
   2.2 pF with the shunt's current taken apart. The model therefore charged a little slower than its
   capacitance alone would, which is the conservative side for the cold start. The gate-state
   model that would take the two apart was not kept (below). The forced ramp itself was dropped
   later (charging time at ss_0C with the drawn blocks, below).

Fit stopped on the planted regulator fault
   With the regulator on the falling tap, the first fault run ended with the fit's error "no node
   records with the switch on above the rising trip": the shunt conducts above 1 mA from 0.87 V,
   the fit dropped those records before taking the switch's resistance, and the knee's start
   values and lower bound sat at 1.26 V and 1.0 V. The switch's resistance now comes from the whole sweep and the knee's
   start from the lowest voltage where the node current passes 10 uA (bound 0.3 V), so the fault is caught by
   the cold start's figure (EN never asserts), not by a failed fit.
   That fit had been loosened as well: with the shunt above 1 mA throughout 1.15 to 1.27 V it
   printed a line and went on with an empty regulation band. An empty band stops the fit again,
   so the fault now stops the model bench at every corner. The cold start row, which it was
   registered against, then has no value, and in the CI run of 9320409 signoff did not count that
   as a catch, since a bench that stops is no catch. The fault is now registered against
   ``quiescent_current``: with the regulator set to 0.86 V its shunt sinks 7.8 mA at 1.0 V
   (``signoff sim signoff/hakus.toml iq --corner tt`` on a patched copy).

Node sweep and fit with the drawn blocks
   The first whole run with the regulator, divider and bias drawn stopped the model bench at ss_0C
   twice. The node current's DC sweep fell back to source stepping at four points near the
   detector's trip, which reported the wrong storage voltage, so the sweep lost its order; the
   sweep now allows 500 iterations a point (``itl2``). The fit then missed the regulation band by a
   log ratio of 0.31 against 0.15, since at ss_0C the sweep arms the regulator below 1.0 V and the
   band holds only the armed rest and the shunt's knee. A search over more starting points found a
   fit of 0.065 in the band at a higher total cost, so the band's weight in the fit went from 3 to
   5, which gives 0.052 at ss_0C, 0.043 at tt and 0.006 at ff_70C on that run's sweeps. The next
   run stopped the fit at ff_70C by 1.79: one DC point at 1.18 V drew 53.9 uA between 3.0 and
   7.6 uA, a point that landed on another solution and then stood as the shunt's knee. The sweep's
   order check now also drops a lone record more than three times above both neighbours, within
   the same two records, which gives 0.008 in the band at ff_70C.

Charging time at ss_0C with the drawn blocks
   With the regulator, divider and bias drawn, the model's 10 pF charge at ss_0C differed from the
   transistors' by 10.3% against 10% (9.1% with schematics): 0.480 against 0.535 us, the model
   fast at every corner (0.8% at tt, 6.5% at ff_70C). Runs of the charge deck with one block's
   layout key dropped put 0.7% of the move on the regulator's extraction, 0.4% on the divider's
   and 0.1% on the bias'.

   Cause: the node capacitance came from the wrong kind of run. A probed copy of the charge deck
   at ss_0C, with a zero-volt source in each block's VSTORE pin, showed the store rising at
   1.6 V/us near 0.4 V and at 1.0 V/us above 0.65 V, where the regulator's draw steps from 0.44
   to 5.3 uA. The shunt gate follows VSTORE up to 0.29 V until the steering pair conducts, at
   about 0.6 V; the hold then pulls the gate down at about 1.1 V/us while VSTORE rises, so the
   2 pF Miller capacitor draws about 4 uA, and the shunt stays off. Over the whole charge the
   blocks other than the rectifier took 4.07 pF of charge per volt (4.0 pF at tt, 4.5 pF at
   ff_70C), against the 1.9 pF that the model had for them at ss_0C. The model took them from a
   ramp of VSTORE forced by a source from a store held at 0.5 V, across 0.575 to 0.725 V, which
   misses the step near 0.6 V and the draw's dependence on the rate: a source keeps its rate
   whatever the blocks draw, and a forced ramp at 1.2 V/us from 0.3 V, reached slowly so that the
   shunt gate sat at 0.26 V, drew 170 uA at 0.6 V as the shunt turned on. The rectifier's RF-off
   share, taken off again with a second forced ramp, and its share under RF came from the ramps'
   middle half: 2.18 pF under RF at ss_0C, against 1.78 pF over the whole ramp. The probed and
   forced-ramp runs were scratch copies of the charge and node decks and are not kept.

   Fix: the other blocks' capacitance now comes from a fed charge. A deck holds the top cell less
   its rectifier at 0.3 V with 10 pF, lets it go with 20 uA, a feed of the rectifier's order at
   -12 dBm, and takes the blocks' charge per volt up to 0.95 V less their static current there;
   the rectifier's share is the mean shortfall over its whole ramp under RF, and the RF-off ramp
   is gone. The model bench then gives 3.98, 3.86 and 4.14 pF for the blocks and 5.77, 5.80 and
   6.16 pF in all at ss_0C, tt and ff_70C, and the model's charge lies within 0.09, 0.21 and
   0.78% of the transistors' (model bench, CI run of a30bfa5, drawn regulator, divider, bias and
   core). The model's cold start to EN moved from 12.45 to 12.54 us at ss_0C.

   On the way, the fed charge was first put into the node-current deck, with a hold switch
   between its source and VSTORE. The DC sweep then stopped at 1.0 V (timestep too small at a
   node of the rectifier) with the switch and also with a behavioural conductance in its place,
   while a plain 1 ohm resistor swept through. The fed charge therefore has its own deck, whose
   switch is closed only at its operating point at 0.3 V.

   Not mended: the static current taken off the fed charge is the node sweep's mean over 0.3 to
   0.95 V, and that sweep holds the rectifier with RF off, while the fed charge does not. At
   ff_70C the sweep's mean is 0.684 uA, against 0.538 uA for the blocks alone (a DC sweep of the
   fed deck's netlist, scratch run), so the blocks' capacitance comes out about 0.1 pF low there,
   under 1% of the charging time.

Armed rest in the node current
   The regulator's armed rest puts a step into the node sweep where it arms (0.40 to 0.99 uA at
   1.12 V at tt), which the housekeeping and shunt terms could not follow: the fit stopped with a
   band residual of 0.171 against 0.15. The node current now has a step term whose start is the
   largest ratio between neighbouring records. At ss_0C that ratio lay at the shunt's knee
   (1.24 to 1.25 V), the fit put the step there and stopped at 0.220, so the step is now sought
   and bounded below 1.21 V, where the regulator arms at every corner. The bands' worst residuals
   are then 0.037 to 0.057.
   The model's step has no hysteresis: it drops out at the same level, while the transistors
   disarm only at 1.02 to 1.09 V, so a model record that falls back through the arming level
   loses the rest early. No model row runs there.

High range not fitted
   The model's rectifier current was zero with RANGE high (k_hi = 0), since the model bench ran
   the rectifier core in the low range only, so a model record in a strong field with RANGE high
   lost its store. The bench now also holds the extracted core at 11 points in the high range
   (-12 to 0 dBm, 0.3 to 1.3 V) and fits the same equation with its own parameters. The high
   range's current barely depends on VSTORE (97.8, 95.8 and 92.5 uA at 0.5, 0.95 and 1.3 V at
   -3 dBm, tt), and the softened threshold follows its slow rise with amplitude, so the fit's rms
   residual is 0.31 to 0.35 uA at the three corners, as in the low range (model bench, CI run of
   79ce972). The points were chosen from a 25-point scan of the core in the high range, a scratch
   copy of the block deck that was not kept. Nothing else failed on the way.

RANGE half high on an empty store
   The model selects the range by comparing RANGE with half of VSTORE, so with an empty store and
   RANGE at ground it stood half way between the ranges. While the high range gave no current this
   halved the low range's current for the first few tens of millivolts of a cold start. Once the
   high range was fitted it mixed high-range current into the low range's cold start instead. The
   threshold now sits 25 mV above half of VSTORE, so an empty store reads low. The model's cold
   start to EN moved from 11.32, 12.66 and 10.17 us to 11.22, 12.55 and 10.09 us at tt, ss_0C and
   ff_70C (model bench, CI runs of dcfe58c and 79ce972).

Charging-time row against the whole macro
   The own row ``model_charge_time`` compares the model's time to charge 10 pF from 0.3 to
   0.95 V at -12 dBm with the whole macro's on transistors. Every attempt missed, since the
   regulator limits the slew of VSTORE to about 0.1 V/us there (regulator, above) while the
   model's shunt depends on VSTORE alone:

   1. The first regulator: the macro's VSTORE stalled at 0.68 V 0.44 us after release (tt). The
      model charges in 0.44 us.
   2. The release cut to 1/80 of the shunt: 0.744 V 0.874 us after release at tt, at the end of
      the bench's record, so the row has no transistor figure. The model is unchanged. The record
      now ends 600 RF periods (0.656 us) after release, at 0.715 V, to shorten the bench.
   3. A model with the shunt gate as a state, coupled to the rise of VSTORE, discharged by a
      saturating sink and a hold, and driving a second shunt term, fitted on copies of the
      model from two forced ramps of VSTORE (2 and 0.2 V/us, RF off) with the gate probed. It
      followed the transistors at ff_70C (10 pF fed by 22 uA: 2.22 against 3.36 us; 220 pF fed
      by 20 uA: EN after 12.9 against 13.2 us), but at tt and ss_0C the fitted sink was 20 to
      25 mV/us against the 0.09 V/us that the transistors' climb implies. There the model did not
      reach 0.95 V on the 10 pF feed, and its cold start took 34.1 us (tt) and 118 us (ss_0C).
      Not kept.

   The row was met once the regulator clamped by level, since the hold no longer caps the rate
   below the set point: the transistors charge 10 pF within 0.5, 9.1 and 5.3% of the model at
   tt, ss_0C and ff_70C (model bench, schematic blocks and extracted core). With the regulator,
   divider and bias drawn, ss_0C went to 10.3% until the node capacitance came from a fed charge
   (charging time at ss_0C with the drawn blocks, above).

Whole macro
-----------

One burst in 4 us at ss_0C
   At -17 dBm with 78 kohm and 1 pF on VOUT, the burst bench gave two bursts at tt and three at
   ff_70C in 4 us, but one at ss_0C, where the detector's edges take 0.63 to 0.71 us and the
   rectifier refills 10 pF at about 0.3 V/us. A fixed 4 us run also took about 4 minutes of one
   thread. The bench now runs in slices of 0.4 us, starting at 2.4 us, and stops once EN has
   fallen twice, at most 6 us: 2.4 us at ff_70C (2.5 minutes) and about 4.6 us at ss_0C.

One burst at ss_0C after the clamp by level
   In the CI run of dcfe58c the burst bench gave one burst at ss_0C in its 9 us, against two
   before the regulator was rebuilt, and two at tt and ff_70C. The function rows need one. The
   cause was not analysed. The one change in that path is the regulator's armed rest, which
   draws about 0.37 uA more above 1.105 V at ss_0C (``arming`` bench). The rising delay there was
   1.56 us, against 1.46 us before.

Coarser time steps were no faster
   Holding the burst bench's steps to a twentieth of the RF period instead of a fortieth made
   the run no faster per simulated microsecond (75 s against 60 s, tt and ss_0C, with other runs
   sharing the machine) and moved the detector's edge delays at tt from 0.36 to 0.42 us. The
   fortieth is kept.

Simulator
---------

Values lost between runs
   In ngspice's control language a ``meas`` result or a ``let`` vector lives in one run's plot and
   is gone after the next analysis, and deck parameters are not visible there. Values are carried
   in ``set`` variables, and parameters reach the control section through ``.csparam``.

A measurement printed twice
   ``meas`` prints its result as ``name = value``, which signoff reads as a figure. The free run's
   ``meas`` of the storage voltage was named like the bench's figure, so the low range printed
   two values for one row, the lower one from the unsettled free run. Measurements that are not
   figures now carry other names.

Comparisons read as redirection
   ``<`` and ``>`` in a ``let`` line are taken as output redirection. ``lt`` and ``gt`` are used.

Steady state at regulation
   At -17 dBm and tt the low range is held by the regulator. A free run preset at the found
   point falls by 2% in 0.3 us while the slow loop settles, so it cannot confirm the figure within
   the run budget. The RF benches therefore take their figure from held runs: a positive surplus
   current at a held voltage proves the steady state above it. The low range's free run still
   prints EN and its drift (1.8% at ss_0C and -17 dBm, where the regulator holds the node), but
   the PCE script no longer judges it, since no figure of that bench comes from it.

Threshold runs that stop at a trip
   In 1 to 9 of the 30 mismatch samples at tt, ngspice stopped with 'timestep too small' as the
   first inverter's output flipped at a trip. The node it named changed from run to run (an RF
   input, a coupling capacitor's inner node, the divider's first node), and it happened with the
   rectifier left out as well. Neither the trapezoidal method, 1 Tohm shunts to ground, trtol = 1
   nor reltol = 1e-3 cured it. A largest step of 20 ns did: all 30 samples ran. The run then takes
   about 50 s a sample instead of 10 s. The start-up bench then stalled the same way at ff_70C on
   its 1 ms ramp, once the switch's driver had lost a device, so every bench that crosses the
   trip slowly (threshold, iq, start-up, wake) now holds its steps to 20 ns. The 1 ms start-up run
   takes 2.7 minutes. After the rectifier's stacked devices were widened, sample 16 at ff_70C
   stopped at the falling trip with 20 ns steps and at the rising trip with 10 ns, and ran
   through with 15 ns (0.975 V rising, 0.135 V of hysteresis). A second run of the same sample
   after a stop is no cure, because the stop stays in the run's log. The threshold bench now
   holds its steps to 15 ns, and all 90 samples ran (``signoff sim signoff/hakus.toml threshold
   --corner C --samples 30`` at each corner).

Held point at 1.3 V without an operating point
   After the hold's release was cut, ``make pce-sweep`` gave the same figures at tt and ff_70C to
   the last digit or two (17.92 against 17.91% at -3 dBm into 10 kohm, low range, tt), but at
   ss_0C it stopped at its last held point (high range, -20 dBm, 1.3 V): the operating point
   failed and the transient gave no data. A 1 Tohm shunt on every node (``.option rshunt=1e12``),
   as in the arrival bench, let it converge, but moved the operating points of the whole ss_0C
   sweep: -20 dBm into 1 Mohm in the low range gave 0.948 V, against 1.037 V before and 1.043 V
   from the low-range bench of the CI run. It was not kept. The sweep's deck now presets the
   detector's tap as the RF benches do, and all three corners agree with the sweeps before the
   cut within the last digit.

Timestep too small
   ngspice stopped with 'timestep too small' at ff_70C and in 3 of 30 samples of the detector's
   bench with ``method=gear``. The detector's block bench uses the default method.
