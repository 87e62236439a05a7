# Hakus

Hakus is the RF-to-DC harvesting front end of a passive 915 MHz UHF sensor tag on IHP SG13G2. A
two-stage differential-drive, gate cross-coupled rectifier charges an external storage capacitor
(VSTORE). Every branch of the rectifier is a series stack of two transistors, which keeps the
reverse voltage of each device low at large input, and a RANGE pin shorts one device of each stack
for sensitivity at small input. A shunt regulator holds VSTORE at 1.25 V in strong fields. An
enable detector with hysteresis releases the stored charge to the tag's logic in bursts through a
pMOS load switch. The macro's only supply is VSTORE.

All circuits are hand-written SPICE of sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rhigh, simulated
in ngspice.

```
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
          | Cmil, hold  |    | tap switch  |         | pMOS switch |     +----------+   |
          +------+------+    +------+------+         +-------------+                    |
                 | t_reg            | t_rise / t_fall                                   |
          +------+------------------+------+        +-------------+                     |
          | hakus_div: rhigh string, taps  |        | hakus_bias  | PB, NB to reg, det  |
          +--------------------------------+        +-------------+                     |
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| RFP, RFN | input | RF, balanced | rectifier inputs from the L-match |
| VSTORE | supply | 0 to 1.32 V | storage node, the macro's only supply |
| VOUT | output | VSTORE when on | switched supply of the tag's logic |
| EN | output | VSTORE logic | asserted while the burst is released |
| RANGE | input | VSTORE logic | 0 low range (sensitivity), 1 high range; pulled low inside |
| VREF | input | 0.40 V | reference from the tag; it must not be derived from VOUT, and must be valid once VSTORE passes 0.5 V |
| VSS | ground | 0 V | substrate and ground |

## Results

Every row of the specification's locked limits and of the project's own rows, from one run of
`bash .ci/run` on a clean clone (`signoff run signoff/hakus.toml`, verdict SIGNOFF OPEN with 15 of
20 spec items met, 645 s of wall time on 8 cores), on the
transistor schematics with junction areas but no wire loads and no extracted layout. Each cell gives the
worst figure at that corner, with the range where a row has several points (its `at` values or
30 mismatch samples). "not run" means the row names fewer corners; "no figure" means the bench or
model is not built.

| row | figure | limit | tt | ss_0C | ff_70C |
|---|---|---|---|---|---|
| low_range_vstore | lowrange.vstore_v | ≥ 0.8 V | 1.256 | 1.25 | 1.191 |
| low_range_vstore_stretch (stretch) | lowrange.vstore_v | ≥ 0.8 V | 1.166 | 0.9 | 0.8235 |
| high_range_pce_m9dbm | highrange.pce_pct | ≥ 12 % | 30.96 | 26.02 | 29.34 |
| high_range_pce_m6dbm | highrange.pce_pct | ≥ 12 % | 22.78 | 19.49 | 23.1 |
| high_range_pce_m3dbm | highrange.pce_pct | ≥ 12 % | 14.34 | 12.61 | 15.08 |
| storage_clamp | clamp.vstore_max_v | ≤ 1.32 V | 1.564 (1.564 to 1.564) | 1.643 | 1.478 (1.478 to 1.478) |
| enable_threshold_rising | threshold.vth_rise_v | ≥ 0.92 and ≤ 1.08 V | 0.9684 (0.9684 to 1.002) | no figure | no figure |
| enable_hysteresis | threshold.hyst_v | ≥ 0.12 V | 0.1375 (0.1375 to 0.1417) | no figure | no figure |
| quiescent_current | iq.iq_na | ≤ 350 nA | 203.4 | not run | not run |
| function_typical | burst.bursts | ≥ 1  | 0 | not run | not run |
| function | burst.bursts | ≥ 1  | 0 | 0 | 0 |
| regulator_phase_margin | loop.pm_deg | ≥ 45 deg | 69.77 (69.77 to 89.83) | 77.52 (77.52 to 90.02) | 56.18 (56.18 to 89.76) |
| bias_startup | startup.ibias_na | ≥ 5 nA | 19.9 (19.9 to 19.9) | 11.68 (11.68 to 11.68) | 38.06 (38.06 to 38.06) |
| switch_off_before_enable | startup.vout_early_mv | ≤ 50 mV | 6.864 (0.02245 to 6.864) | 5.046 (0.005405 to 5.046) | 8.409 (1.071 to 8.409) |
| cold_start | model.t_enable_us | ≤ 40 us | no figure | no figure | no figure |
| model_agreement | model.agree_pct | ≤ 6 % | no figure | no figure | no figure |
| iq_peak | iq.iq_peak_na | ≤ 350 nA | 214.2 | not run | not run |
| wake_switch_off | wake.vout_early_mv | ≤ 50 mV | 0.1038 | 0.1221 | 1.121 |
| wake_enable | wake.vth_rise_v | ≥ 0.92 and ≤ 1.08 V | 1.007 (1.007 to 1.007) | 1.007 (1.007 to 1.007) | 1.003 |
| threshold_rising_corners | threshold.vth_rise_v | ≥ 0.92 and ≤ 1.08 V | 0.9856 | 0.9911 | 0.9805 |
| hysteresis_corners | threshold.hyst_v | ≥ 0.12 V | 0.1393 | 0.1442 | 0.1385 |

Notes on the figures:

- The low range at -17 dBm is held by the regulator at tt, so 1.256 V is a lower bound from the
  bench's held runs (design notes, steady state at regulation).
- The threshold rows with 30 mismatch samples run at tt only; the project's rows
  `threshold_rising_corners` and `hysteresis_corners` hold the nominal threshold at every corner.
- Rows that miss their limit stand in `signoff/pending` with the reason: the storage clamp (no
  fast path in the regulator yet), the burst rows (the rectifier outdrives the 100 kohm load at
  -12 dBm, so EN never falls) and the two model rows (model not built).

## Curves

Both ranges' efficiency into the load against available power (1 Mohm up to -12 dBm, then the
high range's locked loads of 40, 20 and 10 kohm), and their output current at -12 dBm with VSTORE
held, from `make pce-sweep CORNER=tt` on the transistor schematic with estimated wire loads
(`runs/pce_sweep_tt.csv`; `runs/pce_sweep_ss_0C.csv` and `runs/pce_sweep_ff_70C.csv` hold the
other corners). Each load point is where the held output current meets the load resistor. From
-17 to -9 dBm the regulator holds VSTORE near 1.2 V. At tt the low range gives 1.135 V against
1.126 V at -20 dBm, and the high range 17.15% against 17.09% at -3 dBm. The low range delivers
22.3 uA at 1.0 V and 23.4 uA at 0.5 V from -12 dBm, above the cold-start budget of 4 and 10 uA.

![PCE sweep](doc/pce_sweep_tt.png)

The threshold bench at tt without mismatch (`signoff sim signoff/hakus.toml threshold --corner tt
--samples 0`): EN asserts at 0.986 V and releases at 0.846 V. The plots are drawn by
`tools/plots.py` (`make plots THRESHOLD_RAW=...`).

![Threshold](doc/threshold_tt.png)

## Set-up

Two commands, on a machine with ngspice, the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff`
tool:

    python3 -m pip install -r requirements.txt && make bench    # every bench at tt, figures printed
    python3 -m pip install -r requirements.txt && make test     # the measurement scripts' tests

`signoff` is the project's sign-off tool and is needed to run the benches. Only a `signoff run`
that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`. CI (`.ci/run`) runs the tests, then `signoff run` on every configuration in
`signoff/`, and prints the pending list and the run's wall time.

| target | what it does |
|---|---|
| `make bench` | every bench at tt through `signoff sim` (`CORNER=ss_0C` for another corner) |
| `make test` | pytest on the PCE, threshold and burst scripts |
| `make tune` | tunes L and Cm once at tt, low range, -17 dBm, and rewrites `bench/match.inc` |
| `make div` | writes `spice/hakus_div.spice` from `tools/gen_div.py` |
| `make pce-sweep` | both ranges' output current against held VSTORE and efficiency against input power at `CORNER`, to `runs/` |
| `make layout`, `extract`, `model`, `coldstart`, `datasheet` | not built yet; they stop with an error |

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `hakus_top.spice` only connects them |
| `bench/` | ngspice decks, one a row family; `match.inc` is the source and L-match; `dev_*` are block benches |
| `hakus/` | the PCE, threshold and burst scripts, which read ngspice raw files with spicelib |
| `tests/` | pytest cases; the decks they simulate are in `tests/cases/` |
| `signoff/` | the locked limits (copied unchanged), the project's configuration and the pending list |
| `tools/` | match tuner, divider generator, PCE sweep |
| `doc/` | design review table, design notes, run times |

The locked limits are copied into `signoff/` with `rsync -rl --exclude pending` from the project's
shared lock folder and never edited here.
