# Hakus

Hakus is the RF-to-DC harvesting front end of a passive 915 MHz UHF sensor tag on IHP SG13G2. A
two-stage differential-drive, gate cross-coupled rectifier charges an external storage capacitor
(VSTORE). Every branch of the rectifier is a series stack of two transistors, which keeps the
reverse voltage of each device low at large input, and a RANGE pin shorts one device of each stack
for sensitivity at small input. A shunt regulator holds VSTORE at 1.25 V in strong fields. An
enable detector with hysteresis releases the stored charge to the tag's logic in bursts through a
pMOS load switch. The macro's only supply is VSTORE.

The blocks are SPICE subcircuits of sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rhigh in `spice/`,
simulated in ngspice. All are hand-written except the divider, `spice/hakus_div.spice`, which
`tools/gen_div.py` generates (`make div`).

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
          | Cmil, surge |    | tap switch  |         | pMOS switch |     +----------+   |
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
`bash .ci/run` on a clean clone of commit 79ce972. `signoff run signoff/hakus.toml` ended SIGNOFF
PASS with all 35 items met and both planted circuit faults caught, and the whole CI run took
1444 s of wall time on 8 cores. The rectifier core is the extracted layout in every row whose
bench holds it, RF benches and RF-off benches alike, and the other blocks are transistor
schematics with junction areas and estimated wire loads (ext+sch; sch where the bench has no
rectifier). Model rows come from the Verilog-A model, fitted at the same corner from the model
bench's own block runs. Each cell gives the worst figure at that corner, with the range where a
row has several points (its `at` values or 30 mismatch samples). "not run" means the row names
fewer corners. The table is printed by `python3 tools/results_table.py
build/signoff/hakus/spec/values.csv --limits signoff/hakus.limits.toml signoff/hakus.toml
--extracted lowrange highrange clamp burst threshold iq startup wake --model model`. The
verdict is the one that signoff gives each row in the run's `build/signoff/hakus/report.json`, and
the tool stops on a row that the report does not judge.

| row | figure | limit | tt | ss_0C | ff_70C | verdict |
|---|---|---|---|---|---|---|
| low_range_vstore | lowrange.vstore_v | ≥ 0.8 V | 1.251 ext+sch | 1.25 ext+sch | 1.188 ext+sch | met |
| low_range_vstore_stretch | lowrange.vstore_v | ≥ 0.8 V | 1.045 ext+sch | 1.035 ext+sch | 0.9313 ext+sch | met on the schematic, stretch |
| high_range_pce_m9dbm | highrange.pce_pct | ≥ 12 % | 31.15 ext+sch | 31.03 ext+sch | 27.76 ext+sch | met |
| high_range_pce_m6dbm | highrange.pce_pct | ≥ 12 % | 27.1 ext+sch | 25.24 ext+sch | 27.2 ext+sch | met |
| high_range_pce_m3dbm | highrange.pce_pct | ≥ 12 % | 17.81 ext+sch | 16.49 ext+sch | 18.67 ext+sch | met |
| storage_clamp | clamp.vstore_max_v | ≤ 1.32 V | 1.272 ext+sch | 1.287 ext+sch | 1.219 ext+sch | met |
| enable_threshold_rising | threshold.vth_rise_v | 0.92 to 1.08 V | 0.9642 (0.9642 to 1.005) ext+sch | 0.9709 (0.9709 to 1.012) ext+sch | 0.9589 (0.9589 to 0.9987) ext+sch | met |
| enable_hysteresis | threshold.hyst_v | ≥ 0.12 V | 0.138 (0.138 to 0.1424) ext+sch | 0.1466 (0.1466 to 0.1514) ext+sch | 0.1322 (0.1322 to 0.1387) ext+sch | met |
| quiescent_current | iq.iq_na | ≤ 350 nA | 294.7 ext+sch | not run | not run | met |
| function_typical | burst.bursts | ≥ 1  | 2 ext+sch | not run | not run | met |
| function | burst.bursts | ≥ 1  | 2 ext+sch | 1 ext+sch | 2 ext+sch | met |
| regulator_phase_margin | loop.pm_deg | ≥ 45 deg | 74.37 (74.37 to 89.8) sch | 78.41 (78.41 to 89.87) sch | 89.24 (89.24 to 94.43) sch | met |
| bias_startup | startup.ibias_na | ≥ 5 nA | 19.89 (19.89 to 19.89) ext+sch | 11.64 (11.64 to 11.67) ext+sch | 38.08 (38.08 to 38.08) ext+sch | met |
| switch_off_before_enable | startup.vout_early_mv | ≤ 50 mV | 7.119 (0.02245 to 7.119) ext+sch | 5.375 (0.005701 to 5.375) ext+sch | 8.631 (1.071 to 8.631) ext+sch | met |
| cold_start | model.t_enable_us | ≤ 40 us | 11.22 model | 12.55 model | 10.09 model | met |
| model_agreement | model.agree_pct | ≤ 6 % | 0.1239 model | 0.4512 model | 2.7 model | met |
| model_charge_time | model.charge_err_pct | ≤ 10 % | 0.54 model | 9.099 model | 5.321 model | met |
| model_agreement_high_range | model.agree_high_pct | ≤ 6 % | 0.8176 model | 0.957 model | 0.2964 model | met |
| clamp_low_range | clamp.vstore_max_v | ≤ 1.32 V | 1.274 ext+sch | 1.289 ext+sch | 1.221 ext+sch | met |
| clamp_device_voltage | clamp.device_max_v | ≤ 1.32 V | 1.13 ext+sch | 1.177 ext+sch | 1.089 ext+sch | met |
| clamp_device_voltage_low_range | clamp.device_max_v | ≤ 1.32 V | 1.294 ext+sch | 1.312 ext+sch | 1.256 ext+sch | met |
| clamp_after_notch | clamp.vstore_max_v | ≤ 1.32 V | 1.213 ext+sch | 1.209 ext+sch | 1.222 ext+sch | met |
| clamp_from_low_range_level | clamp.vstore_max_v | ≤ 1.32 V | 1.262 ext+sch | 1.276 ext+sch | 1.231 ext+sch | met |
| loop_feed_ramp | loop.ramp_peak_v | ≤ 1.32 V | 1.309 (1.293 to 1.309) sch | 1.317 (1.288 to 1.317) sch | 1.251 (1.241 to 1.251) sch | met |
| light_feed_phase_margin | light_feed.pm_light_deg | ≥ 45 deg | 83.29 (83.29 to 100.1) sch | 79.69 (79.69 to 99.41) sch | 96.26 (96.26 to 102.4) sch | met |
| arrival | arrival.vstore_max_v | ≤ 1.32 V | 1.288 (1.24 to 1.288) sch | 1.296 (1.247 to 1.296) sch | 1.25 (1.234 to 1.25) sch | met |
| arrival_cold_start | arrival.t_enable_us | ≤ 60 us | 40.94 sch | 41.79 sch | 43.63 sch | met |
| arrival_field_return | arrival.vstore_end_v | ≥ 1.2 V | 1.25 sch | 1.239 sch | 1.231 sch | met |
| arrival_undershoot | arrival.vstore_low_after_peak_v | ≥ 1.15 V | 1.197 sch | 1.201 sch | 1.221 sch | met |
| arrival_settling | arrival.settling_error_mv | ≤ 20 mV | 1.446 sch | 1.284 sch | 2.758 sch | met |
| regulator_arming | arming.arm_v | 1.1 to 1.2 V | 1.132 sch | 1.105 sch | 1.199 sch | met |
| iq_peak | iq.iq_peak_na | ≤ 350 nA | 308.9 ext+sch | not run | not run | met |
| wake_switch_off | wake.vout_early_mv | ≤ 50 mV | 0.1098 ext+sch | 0.1344 ext+sch | 1.121 ext+sch | met |
| wake_enable | wake.vth_rise_v | 0.92 to 1.08 V | 1.019 (1.019 to 1.019) ext+sch | 1.023 (1.023 to 1.023) ext+sch | 1.011 (1.011 to 1.011) ext+sch | met |
| threshold_rising_corners | threshold.vth_rise_v | 0.92 to 1.08 V | 0.9872 ext+sch | 0.995 ext+sch | 0.9805 ext+sch | met |
| hysteresis_corners | threshold.hyst_v | ≥ 0.12 V | 0.1403 ext+sch | 0.1489 ext+sch | 0.1358 ext+sch | met |

The drawn core alone (`signoff run signoff/hakus_rect.toml`, same CI run) ends SIGNOFF PASS: DRC
clean, LVS matched, the planted layout fault caught, and `rect.vstore_v` (core alone behind the
match, low range, 1 Mohm and 10 pF, -17 dBm, extracted) 1.294 V at tt and ss_0C and 1.269 V at
ff_70C against at least 0.80 V.

Notes on the figures:

- The low range at -17 dBm is held by the regulator, so its figure is a lower bound from the
  bench's held runs (design notes, steady state at regulation).
- The regulator clamps by level. A pair on VREF and the tap carries the current that the store's
  rise drives through a small capacitor and steers it by level: below the set point it holds the
  shunt gate down against the Miller capacitor, above it it pushes the gate up with a gain of 30.
  Once the store has passed about 1.13 V an armed rest holds the gate near conduction. The clamp
  rows, the device-voltage rows and the arrival rows are met at every corner (design notes,
  clamp by level).
- The cold start and the agreement at -17 dBm are met at every corner on the model, and so is the
  own row `model_charge_time`, which compares the model's charging time of 10 pF with the whole
  macro's on transistors.
- The function row gives one burst at ss_0C in the 9 us that the burst bench runs (two before the
  regulator clamped by level), and two at tt and ff_70C. Its run time is a known issue (below).
- Both planted circuit faults are caught: a miscounted falling tap in the divider by the own row
  `hysteresis_corners`, and the regulator wired to the falling tap by `quiescent_current`, since
  its shunt then sinks 7.8 mA at 1.0 V (iq bench at tt on a patched copy, design notes). The
  model bench's fit stops on that fault as well, with its regulation band empty, but signoff
  counts a bench that stops as no catch. The layout fault (a coupling capacitor on the wrong node)
  is caught by LVS.
- The corner crossings (slow and hot, fast and cold, fast and hot at 0.6 V, passives against
  devices) are in `doc/corner_crossings.rst`.

## Known issues

Every row of the specification and every own row is met in the CI run above. The items below stand
in `signoff/pending`, each with its best figure from that run.

| item | best figure | budget | cause |
|---|---|---|---|
| `burst_run_time` | 537 s at tt, 754 s at ss_0C | 3 minutes an RF run | the bench runs the whole macro under RF until EN has fallen twice, up to 9 us, and at ss_0C the detector's slow edges stretch each burst |
| `clamp_run_time` | 242 to 279 s | 3 minutes an RF run | a store preset at 0.86 or 1.05 V, below the arming window, needs 2.2 us of RF to pass the set point |

Weaknesses that no row catches:

- The regulator's armed rest spreads from about 0.4 uA (ss_0C) to 4 uA (ff_70C) at 1.22 V, so at
  ff_70C a feed of 2 uA settles near 1.19 V instead of regulating.
- The regulator has no release path, and the plan's turn-off budget of 50 fC was not measured.
- The clamp rows were not run with mismatch samples.
- `loop_feed_ramp` passes by 3 mV at ss_0C.
- The model's load switch conducts as soon as the detector's state leaves zero, since its
  conductance is proportional to that state, while EN passes half of VSTORE about a time constant
  later. In the model's cold-start and strong-field records VOUT therefore follows VSTORE more
  than a microsecond before EN's edge.

## Curves

Both ranges' efficiency into the load against available power (1 Mohm up to -12 dBm, then the high
range's locked loads of 40, 20 and 10 kohm), and their output current at -12 dBm with VSTORE held,
from `make pce-sweep CORNER=tt` with the extracted rectifier core and the other blocks as
schematics (`runs/pce_sweep_tt.csv`; `runs/pce_sweep_ss_0C.csv` and `runs/pce_sweep_ff_70C.csv`
hold the other corners). Each load point is where the held output current meets the load resistor.
From -17 to -9 dBm the regulator holds VSTORE near 1.25 V. Each range leads where it is meant to at
every corner. At -20 dBm into 1 Mohm the low range gives 1.040, 1.024 and 0.922 V against 1.008,
0.768 and 0.846 V, and at -3 dBm into 10 kohm the high range gives 18.19, 16.88 and 19.12% against
17.89, 16.42 and 18.95%, at tt, ss_0C and ff_70C. The low range delivers 21.74 uA at 1.0 V and
22.17 uA at 0.5 V from -12 dBm at tt (19.84 and 19.86 uA at ss_0C), above the cold-start budget of
4 and 10 uA. The sweeps were run on a clean clone of commit dcfe58c, with the regulator that clamps
by level, the detector's tap preset as in the RF benches and the regulator preset armed from
1.20 V.

![PCE sweep](doc/pce_sweep_tt.png)

The threshold bench at tt without mismatch (the nominal run of `signoff run
signoff/hakus.toml` in the CI run, extracted rectifier core with RF off and the other blocks as
schematics): EN asserts at 0.987 V and releases at 0.847 V. The plots are drawn by
`tools/plots.py` (`make plots`), the threshold plot from its record in `runs/threshold_tt.csv`.

![Threshold](doc/threshold_tt.png)

The model's cold start from an empty 220 pF at -12 dBm and its charge of the same store at -3 dBm
in the high range with 20 kohm on VOUT, both at every corner, and its response to a reader's
amplitude modulation at tt (a 10 nF store, 33 kohm on VOUT, and from 1.5 to 2.5 ms a notch of
100% depth for 6 us every 25 us), from `make coldstart` on a clean clone of commit 79ce972
(`runs/coldstart_*.csv`, `runs/strong_field_*.csv`, `runs/modulated.csv`), each corner's model
fitted from its own block runs. The curves are drawn by `make datasheet`, and
`doc/datasheet.rst` holds them all.

![Cold start](doc/datasheet/cold_start.png)

![Strong field, high range](doc/datasheet/strong_field.png)

![Modulated record](doc/datasheet/modulated.png)

The drawn blocks (`build/gds/*.gds` from `make layout`, drawn to PNG by `layout/snapshot.py`):
the rectifier core, the regulator, the divider and the bias reference. The detector and the switch
are still schematics.

![Rectifier core](doc/hakus_rect_layout.png)

![Regulator](doc/hakus_reg_layout.png)

![Divider](doc/hakus_div_layout.png)

![Bias reference](doc/hakus_bias_layout.png)

## Model

`model/hakus.va` is a Verilog-A model of the whole macro for records too long for transistors,
compiled with OpenVAF (`make model`). It holds the rectifier's output current for each range as
a function of the available power and VSTORE, the current that the regulator, divider, bias,
detector and switch driver draw from VSTORE, the shunt's current, the node's capacitance, the
detector as a smooth hysteresis with a first-order delay, and the switch's on-resistance. Every
parameter is an instance parameter, so one compiled file serves every corner.

The `model` bench of `signoff/hakus.toml` (`python3 -m hakus.model_bench`) fits the model at the
corner that signoff gives it, from its own block runs on the same netlists: the extracted
rectifier core alone behind the match at 12 points in the low range (VSTORE held for 150 RF periods
or ramped over 300) and 11 points in the high range (-12 to 0 dBm, VSTORE held, RANGE strapped to
it), and a DC sweep and two transients of the other blocks with RF off. Both ranges are fitted
with the same equation and their own parameters. `hakus/fit.py` prints its residuals and stops on
a residual bound, on a planned point that is missing, on a line that does not parse and on a
regulation band without records. The bench then runs the cold start, the steady state at -17 dBm
into 1 Mohm (low range), the steady state at -3 dBm into 10 kohm (high range) and the charge of
10 pF from 0.3 to 0.95 V at -12 dBm on the model, and the last three on the whole macro as
transistors.

The model bench's figures in the CI run (the rectifier core extracted, the other blocks schematic):

| corner | rectifier fit rms, low / high range (uA) | node capacitance (pF) | EN after a cold start (us) | VSTORE at -17 dBm, model / transistors (V) | VSTORE at -3 dBm, high range, model / transistors (V) | 10 pF charge, model / transistors (us) |
|---|---|---|---|---|---|---|
| tt | 0.285 / 0.308 | 5.67 | 11.22 | 1.252 / 1.251 | 0.958 / 0.950 | 0.450 / 0.448 |
| ss_0C | 0.308 / 0.346 | 4.10 | 12.55 | 1.256 / 1.250 | 0.923 / 0.915 | 0.481 / 0.530 |
| ff_70C | 0.242 / 0.325 | 5.10 | 10.08 | 1.156 / 1.188 | 0.976 / 0.973 | 0.379 / 0.400 |

The whole macro charges 10 pF from 0.3 to 0.95 V at -12 dBm within 10% of the model at every
corner, so a model with half the fitted current, which still agrees with the transistors at
-17 dBm while its charge time doubles (`tests/test_model.py`), would fail that row. In the high
range at -3 dBm into 10 kohm the store sits below the regulator's set point and the rectifier's
current barely depends on VSTORE, so there the storage voltage follows the fitted current and a
model with half the current fails the own row. The node current holds the regulator's armed rest
as a step at its arming level, fitted from the node sweep, which climbs through it from below.

`make coldstart` fits the model at every corner in the same way and writes to `runs/` the cold
start and a strong-field record (an empty 220 pF at -3 dBm, high range, 20 kohm on VOUT) at each
corner, and a 3 ms record with a reader's amplitude modulation. All are plotted in the datasheet.

## Set-up

Two commands, on a machine with ngspice, OpenVAF, KLayout, Magic, Netgen, the IHP SG13G2 PDK
under `PDK_ROOT` and the `signoff` tool:

    python3 -m pip install -r requirements.txt && make bench    # every bench at tt, figures printed
    python3 -m pip install -r requirements.txt && make test     # the measurement scripts' tests

`signoff` is the project's sign-off tool and is needed to run the benches. Only a `signoff run`
that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`. CI (`.ci/run`) runs the tests, then `signoff run` on every configuration in
`signoff/`, and prints the pending list and the run's wall time.

| target | what it does |
|---|---|
| `make bench` | every bench at tt through `signoff sim` (`CORNER=ss_0C` for another corner) |
| `make test` | pytest on the PCE, threshold and burst scripts, the PCE sweep's load line, the datasheet's and the results table's verdicts, the layout rule check, the model's fit and the compiled model |
| `make tune` | tunes L and Cm once at tt, low range, -17 dBm, and rewrites `bench/match.inc` |
| `make tune-extracted` | scans Cm alone on the extracted core by the same rule and writes it to the schematic and the layout script; run `make extract` again afterwards |
| `make div` | writes `spice/hakus_div.spice` from `tools/gen_div.py` |
| `make pce-sweep` | both ranges' output current against held VSTORE and efficiency against input power at `CORNER`, to `runs/`, with every drawn block extracted |
| `make layout` | draws every block that has a script in `layout/` to `build/gds/`, one at a time, and checks LU.b and the wide-line spacing rules on each |
| `make extract` | extracts every drawn block to `build/extracted/` through `signoff extract` on its own configuration |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI |
| `make plots` | redraws the committed plots from `runs/` |
| `make model` | compiles `model/hakus.va` with OpenVAF to `build/model/hakus.osdi` |
| `make coldstart` | fits the model at each corner from its block runs and writes the cold start at every corner and a modulated record to `runs/` |
| `make datasheet` | writes the characteristics table and the curves of `doc/datasheet.rst` from the recorded runs in `runs/`, with each row's verdict from the same whole run's `build/signoff/NAME/report.json` |
| `python3 tools/record_run.py --commit HASH` | after a whole `signoff run`, copies the figures and the threshold trace that the datasheet uses from `build/signoff` to `runs/` |

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `hakus_top.spice` only connects them |
| `bench/` | ngspice decks, one a row family; `match.inc` is the source and L-match; `dev_*` are block benches; `model/` holds the model bench's block runs, its transistor runs and the model's decks |
| `hakus/` | the PCE, threshold and burst scripts, which read ngspice raw files with spicelib; the model's fit and its bench |
| `model/` | the Verilog-A model of the whole macro |
| `tests/` | pytest cases; the decks they simulate are in `tests/cases/`, the planted faults in `tests/faults/` |
| `layout/` | one drawing script a drawn block, their shared primitives, the LU.b and wide-line spacing check, the snapshot |
| `runs/` | recorded sweeps, the model's long records and the figures of the CI run that the datasheet uses, each with the command that made it |
| `signoff/` | the locked limits (copied unchanged), the project's configuration of the whole macro, one configuration for each drawn block with the corners they share, and the pending list |
| `tools/` | match tuner, divider generator, PCE sweep, plots, results table, corner crossings, long model records, run recorder, datasheet generator |
| `doc/` | datasheet, design review table, design notes, run times, corner crossings |

The locked limits are copied into `signoff/` with `rsync -rl --exclude pending` from the project's
shared lock folder and never edited here.
