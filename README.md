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
| VREF | input | 0.40 V | reference from the tag; it must not be derived from VOUT, and must be at 0.40 V, or rise with VSTORE up to 0.40 V, from the moment VSTORE starts to rise (the benches use 0.40 V and half of VSTORE up to 0.40 V); a VREF held at 0 V while VSTORE rises stalls the cold start below 0.5 V |
| VSS | ground | 0 V | substrate and ground |

## Results

Every row of the specification's locked limits and of the project's own rows, from one run of
`bash .ci/run` on a clean clone of commit ae6bab7. `signoff run signoff/hakus.toml` ended
SIGNOFF PASS with all 40 items met and both planted circuit faults caught. The whole CI run took
3235 s of wall time on 8 cores, past its aim of 1800 s (known issues). The rectifier core, the
regulator, the divider and the bias reference are drawn, and every row whose bench holds them
simulates their extracted netlists. The detector and the switch are transistor schematics with junction areas and
estimated wire loads, and so are the wires between blocks (`spice/hakus_top.spice`). Each cell is
marked ext where every block its bench holds is extracted, ext+sch where some are schematics, and
model for the Verilog-A model, fitted at the same corner from the model bench's own block runs.
The second table lists the blocks of each bench. Each cell gives the worst figure at that corner,
with the range where a row has several points (its `at` values or 30 mismatch samples). "not run"
means the row names fewer corners. The tables are printed by `python3 tools/results_table.py
build/signoff/hakus/spec/values.csv --limits signoff/hakus.limits.toml signoff/hakus.toml --config
signoff/hakus.toml --model model`. The verdict is the one that signoff gives each row in the
run's `build/signoff/hakus/report.json`, and the tool stops on a row that the report does not
judge.

| row | figure | limit | tt | ss_0C | ff_70C | verdict |
|---|---|---|---|---|---|---|
| low_range_vstore | lowrange.vstore_v | ≥ 0.8 V | 1.25 ext+sch | 1.25 ext+sch | 1.182 ext+sch | met |
| low_range_vstore_stretch | lowrange.vstore_v | ≥ 0.8 V | 1.045 ext+sch | 1.034 ext+sch | 0.9323 ext+sch | met on the schematic, stretch |
| high_range_pce_m9dbm | highrange.pce_pct | ≥ 12 % | 31.21 ext+sch | 31.01 ext+sch | 30.17 ext+sch | met |
| high_range_pce_m6dbm | highrange.pce_pct | ≥ 12 % | 27.1 ext+sch | 25.23 ext+sch | 26.98 ext+sch | met |
| high_range_pce_m3dbm | highrange.pce_pct | ≥ 12 % | 17.81 ext+sch | 16.49 ext+sch | 18.68 ext+sch | met |
| storage_clamp | clamp.vstore_max_v | ≤ 1.32 V | 1.269 ext+sch | 1.286 ext+sch | 1.213 ext+sch | met |
| enable_threshold_rising | threshold.vth_rise_v | 0.92 to 1.08 V | 0.971 (0.971 to 1.011) ext+sch | 0.977 (0.977 to 1.022) ext+sch | 0.9624 (0.9624 to 1) ext+sch | met |
| enable_hysteresis | threshold.hyst_v | ≥ 0.12 V | 0.1386 (0.1386 to 0.1435) ext+sch | 0.148 (0.148 to 0.1526) ext+sch | 0.1306 (0.1306 to 0.1362) ext+sch | met |
| quiescent_current | iq.iq_na | ≤ 350 nA | 295.5 ext+sch | not run | not run | met |
| function_typical | burst.bursts | ≥ 1  | 2 ext+sch | not run | not run | met |
| function | burst.bursts | ≥ 1  | 2 ext+sch | 2 ext+sch | 2 ext+sch | met |
| regulator_phase_margin | loop.pm_deg | ≥ 45 deg | 73.52 (73.52 to 89.47) ext | 77.87 (77.87 to 89.53) ext | 84.96 (84.96 to 91.93) ext | met |
| bias_startup | startup.ibias_na | ≥ 5 nA | 19.89 (19.89 to 19.89) ext+sch | 11.61 (11.61 to 11.68) ext+sch | 38 (38 to 38) ext+sch | met |
| switch_off_before_enable | startup.vout_early_mv | ≤ 50 mV | 7.107 (0.02245 to 7.107) ext+sch | 5.368 (0.005689 to 5.368) ext+sch | 8.616 (1.071 to 8.616) ext+sch | met |
| cold_start | model.t_enable_us | ≤ 40 us | 11.23 model | 12.6 model | 10.17 model | met |
| model_agreement | model.agree_pct | ≤ 6 % | 0.2136 model | 0.5632 model | 3.837 model | met |
| model_charge_time | model.charge_err_pct | ≤ 10 % | 0.2188 model | 0.07701 model | 0.748 model | met |
| model_agreement_high_range | model.agree_high_pct | ≤ 6 % | 0.8222 model | 0.974 model | 0.3317 model | met |
| clamp_low_range | clamp.vstore_max_v | ≤ 1.32 V | 1.271 ext+sch | 1.286 ext+sch | 1.215 ext+sch | met |
| clamp_device_voltage | clamp.device_max_v | ≤ 1.32 V | 1.129 ext+sch | 1.177 ext+sch | 1.088 ext+sch | met |
| clamp_device_voltage_low_range | clamp.device_max_v | ≤ 1.32 V | 1.291 ext+sch | 1.31 ext+sch | 1.251 ext+sch | met |
| clamp_after_notch | clamp.vstore_max_v | ≤ 1.32 V | 1.221 ext+sch | 1.219 ext+sch | 1.211 ext+sch | met |
| clamp_from_low_range_level | clamp.vstore_max_v | ≤ 1.32 V | 1.263 ext+sch | 1.276 ext+sch | 1.23 ext+sch | met |
| threshold_slow_ramp | threshold_slow.vth_rise_v | 0.92 to 1.08 V | 0.9682 (0.9682 to 1.008) ext+sch | 0.9734 (0.9734 to 1.018) ext+sch | 0.9606 (0.9606 to 0.9984) ext+sch | met |
| quiescent_current_from_above | iq_armed.iq_na | ≤ 350 nA | 295.5 ext+sch | not run | not run | met |
| loop_feed_ramp | loop.ramp_peak_v | ≤ 1.32 V | 1.305 (1.292 to 1.305) ext | 1.314 (1.287 to 1.314) ext | 1.244 (1.231 to 1.244) ext | met |
| light_feed_phase_margin | light_feed.pm_light_deg | ≥ 45 deg | 81.97 (81.97 to 101.5) ext+sch | 79.12 (79.12 to 100.8) ext+sch | 91.85 (91.85 to 102.7) ext+sch | met |
| arrival | arrival.vstore_max_v | ≤ 1.32 V | 1.284 (1.243 to 1.284) ext+sch | 1.294 (1.248 to 1.294) ext+sch | 1.239 (1.238 to 1.239) ext+sch | met |
| arrival_cold_start | arrival.t_enable_us | ≤ 60 us | 41.28 ext+sch | 43.16 ext+sch | 43.56 ext+sch | met |
| arrival_field_return | arrival.vstore_end_v | ≥ 1.2 V | 1.253 ext+sch | 1.24 ext+sch | 1.223 ext+sch | met |
| arrival_undershoot | arrival.vstore_low_after_peak_v | ≥ 1.15 V | 1.19 ext+sch | 1.195 ext+sch | 1.213 ext+sch | met |
| arrival_settling | arrival.settling_error_mv | ≤ 20 mV | 2.295 ext+sch | 1.869 ext+sch | 1.487 ext+sch | met |
| regulator_arming | arming.arm_v | 1.1 to 1.2 V | 1.131 ext | 1.119 ext | 1.165 ext | met |
| iq_peak | iq.iq_peak_na | ≤ 350 nA | 311.2 ext+sch | not run | not run | met |
| wake_switch_off | wake.vout_early_mv | ≤ 50 mV | 0.1094 ext+sch | 0.1339 ext+sch | 1.121 ext+sch | met |
| wake_enable | wake.vth_rise_v | 0.92 to 1.08 V | 1.021 (1.021 to 1.021) ext+sch | 1.026 (1.026 to 1.026) ext+sch | 1.013 (1.013 to 1.013) ext+sch | met |
| fill_switch_off | fill.vout_early_mv | ≤ 50 mV | 6.003 (0.7968 to 6.003) ext+sch | 6.418 (0.8637 to 6.418) ext+sch | 13.95 (10.79 to 13.95) ext+sch | met |
| fill_enable | fill.vth_first_v | 0.92 to 1.08 V | 1.011 ext+sch | 1.017 ext+sch | 1.001 ext+sch | met |
| fill_enable_fast | fill.vth_first_v | ≥ 0.92 V | 1.065 ext+sch | 1.29 ext+sch | 1.088 ext+sch | met |
| threshold_rising_corners | threshold.vth_rise_v | 0.92 to 1.08 V | 0.9882 ext+sch | 0.9963 ext+sch | 0.9788 ext+sch | met |
| hysteresis_corners | threshold.hyst_v | ≥ 0.12 V | 0.1416 ext+sch | 0.1506 ext+sch | 0.1333 ext+sch | met |

| bench | extracted layout | schematic |
|---|---|---|
| burst | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| model | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| lowrange | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| highrange | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| clamp | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| threshold | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| threshold_slow | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| iq | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| iq_armed | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| loop | hakus_div, hakus_reg, hakus_bias | - |
| light_feed | hakus_div, hakus_reg, hakus_bias | hakus_det |
| arrival | hakus_div, hakus_reg, hakus_bias | hakus_det |
| arming | hakus_div, hakus_reg, hakus_bias | - |
| startup | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| wake | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |
| fill | hakus_rect, hakus_div, hakus_reg, hakus_bias | hakus_det, hakus_sw |

Each drawn block is also signed off alone in the same CI run, with DRC, LVS and one row of its own
on the extracted block, and each ends SIGNOFF PASS:

| configuration | row | limit | tt | ss_0C | ff_70C |
|---|---|---|---|---|---|
| `signoff/hakus_rect.toml` | core behind the match, low range, 1 Mohm and 10 pF, -17 dBm (V) | ≥ 0.80 | 1.294 | 1.294 | 1.269 |
| `signoff/hakus_reg.toml` | shunt current, VSTORE held at 1.29 V, tap 20 mV above VREF (mA) | ≥ 1 | 3.50 | 2.42 | 5.92 |
| `signoff/hakus_div.toml` | largest tap ratio error against 24, 30 and 35 of 75 units (%) | ≤ 0.5 | 0.010 | 0.018 | 0.043 |
| `signoff/hakus_bias.toml` | unit current at VSTORE 0.78 and 1.32 V (nA) | 10 to 40 | 18.9, 21.1 | 12.5, 14.2 | 34.7, 38.0 |

The rectifier core's planted layout fault (a coupling capacitor on the wrong node) and the
divider's (the rising tap taken one unit off in the drawing script) are both caught by LVS.

Notes on the figures:

- The low range at -17 dBm is held by the regulator, so its figure is a lower bound from the
  bench's held runs (design notes, steady state at regulation).
- The regulator clamps by level. A pair on VREF and the tap carries the current that the store's
  rise drives through a small capacitor and steers it by level: below the set point it holds the
  shunt gate down against the Miller capacitor, above it it pushes the gate up with a gain of 30.
  Once the store has passed about 1.13 V an armed rest holds the gate near conduction, until it
  falls below about 1.05 V (tt), so at 1.0 V the quiescent current is the same from above as
  from below (`quiescent_current_from_above`). The clamp
  rows, the device-voltage rows and the arrival rows are met at every corner (design notes,
  clamp by level).
- The cold start and the agreement at -17 dBm are met at every corner on the model. The own row
  `model_charge_time`, which compares the model's charging time of 10 pF with the whole macro's on
  transistors, is met at every corner since the model's node capacitance comes from a fed charge
  of the blocks (design notes, charging time at ss_0C with the drawn blocks).
- The function row gives two bursts at every corner. At ss_0C EN falls the second time in the last
  slice of the 9 us that the burst bench runs (by 8.8 us), so that count has no time to spare. Its
  run time is a known issue (below).
- Both planted circuit faults are caught: a miscounted falling tap in the divider by the own row
  `hysteresis_corners`, and the regulator wired to the falling tap by `quiescent_current`, since
  its shunt then sinks 7.8 mA at 1.0 V (iq bench at tt on a patched copy, design notes). The
  miscounted tap is patched into the divider's generator, its netlist and its drawing alike, so
  LVS still matches and the whole macro simulates the extracted divider with the wrong tap. The
  model bench's fit stops on the regulator fault as well, with its regulation band empty, but
  signoff counts a bench that stops as no catch.
- The fill rows start the whole macro from 0 V on every node and fill an empty 220 pF with a
  constant 2 or 20 uA, RF off. EN and VOUT stay off below the rising threshold at every corner,
  and on the 20 uA fill EN comes late at ss_0C (known issues). `threshold_slow_ramp` runs the
  threshold bench at 1 mV/us with 30 mismatch samples at each corner, and every sample gives one
  EN edge each way (design notes, EN chatter on a slow ramp over mismatch).
- The corner crossings (slow and hot, fast and cold, fast and hot at 0.6 V, passives against
  devices) are in `doc/corner_crossings.rst`.

## Known issues

Every row of the specification and every own row is met in the CI run above. The items below
stand in `signoff/pending`; no row of signoff judges them. The first four are run times, each
with its figure from that run; the others are parts of the plan and the specification not built
yet.

| item | figure | budget | cause |
|---|---|---|---|
| `burst_run_time` | 856 s at tt, 1430 s at ss_0C | 3 minutes an RF run | the bench runs the whole macro under RF until EN has fallen twice, up to 9 us, and at ss_0C the detector's slow edges stretch each burst |
| `clamp_run_time` | up to 420 s | 3 minutes an RF run | a store preset at 0.86 or 1.05 V, below the arming window, needs 2.2 us of RF to pass the set point |
| `steady_run_time` | 353 s (high range) | 3 minutes an RF run | the drawn regulator, divider and bias add nodes to every whole-macro run; the low-range runs took up to 288 s here against 157 s in the CI run of a30bfa5, on a machine whose speed varies between runs (run times) |
| `ci_wall_time` | 3235 s | 1800 s | the same runs, the burst and clamp runs above and the 90 runs of `threshold_slow_ramp`; the loop bench took 41% longer than in the CI run of a30bfa5, on a machine whose speed varies between runs (run times) |
| `layout_hakus_det` | schematic | drawn and extracted | the detector is not drawn yet (a later issue) |
| `layout_hakus_sw` | schematic | drawn and extracted | the switch is not drawn yet (a later issue) |
| `layout_hakus_top` | estimated wire loads between blocks | the macro drawn and signed off whole | the six cells are not yet placed and wired, and `signoff/hakus_top.toml` does not exist |
| `fault_model_figure` | no fault caught by a model figure | one circuit fault caught by a figure of the model | the regulator on the falling tap stops the model bench's fit, which signoff counts as no catch, so it is registered against `quiescent_current` (design notes) |

Weaknesses that no row catches:

- At ff_70C the armed rest and the shunt's leakage hold the store below the set point: a feed of
  2 uA settles near 1.16 V (light-feed bench's sweep), about 90 mV under 1.25 V.
- At tt the regulator arms at 1.107 V on a 0.2 mV/us ramp, 7 mV above the end of the iq bench's
  sweep, and disarms at 1.015 to 1.062 V over 30 mismatch samples on the arming bench, 15 mV
  above 1.0 V in the lowest sample (design notes, armed rest at 1.0 V on a falling store).
- The regulator has no release path, and the plan's turn-off budget of 50 fC was not measured.
- The clamp rows were not run with mismatch samples. The arming bench was, at tt only and outside
  CI (`signoff sim`, 30 samples).
- `loop_feed_ramp` passes by 6 mV at ss_0C.
- The model's load switch conducts as soon as the detector's state leaves zero, since its
  conductance is proportional to that state, while EN passes half of VSTORE about a time constant
  later. In the model's cold-start and strong-field records VOUT therefore follows VSTORE more
  than a microsecond before EN's edge.
- On a fast fill the bias reference starts late, because its eight-unit branch, held to about
  45 nA by its resistor, must pull PB's gate load of about 1.3 pF some 0.3 V below VSTORE. EN
  stays low until then, so with 20 uA into 220 pF, about the current of a cold start at -12 dBm,
  EN first rises at 1.290 V at ss_0C (CI run above) and 1.114 V at ss_70C
  (`doc/corner_crossings.rst`). The own row `fill_enable_fast` bounds only the low side. The model's cold start takes EN at the threshold,
  so its time to EN is short at the slow corner.
- The PCE sweeps and the corner crossings were not run again
  with the drawn regulator, divider and bias, except the fill bench at ss_70C
  (`doc/corner_crossings.rst`).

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
signoff/hakus.toml` in the CI run, with RF off, the four drawn blocks extracted and the detector
and switch as schematics): EN asserts at 0.988 V and releases at 0.847 V. The plots are drawn by
`tools/plots.py` (`make plots`), the threshold plot from its record in `runs/threshold_tt.csv`.

![Threshold](doc/threshold_tt.png)

The model's cold start from an empty 220 pF at -12 dBm and its charge of the same store at -3 dBm
in the high range with 20 kohm on VOUT, both at every corner, and its response to a reader's
amplitude modulation at tt (a 10 nF store, 33 kohm on VOUT, and from 1.5 to 2.5 ms a notch of
100% depth for 6 us every 25 us), from `make coldstart` on a clean clone of commit a30bfa5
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
rectifier core alone behind the match at 11 points in the low range (VSTORE held for 150 RF periods,
or ramped over 300 at -12 dBm for the rectifier's share of the node's capacitance) and 11 points in
the high range (-12 to 0 dBm, VSTORE held, RANGE strapped to it), a DC sweep and two transients of
the other blocks with RF off, and a charge of those blocks alone with 10 pF from a 20 uA feed, from
0.3 to 0.95 V, for their share of the node's capacitance. Both ranges are fitted
with the same equation and their own parameters. `hakus/fit.py` prints its residuals and stops on
a residual bound, on a planned point that is missing, on a line that does not parse and on a
regulation band without records. The bench then runs the cold start, the steady state at -17 dBm
into 1 Mohm (low range), the steady state at -3 dBm into 10 kohm (high range) and the charge of
10 pF from 0.3 to 0.95 V at -12 dBm on the model, and the last three on the whole macro as
transistors.

The model bench's figures in the CI run (the rectifier core, regulator, divider and bias
extracted, the detector and switch schematic):

| corner | rectifier fit rms, low / high range (uA) | node capacitance (pF) | EN after a cold start (us) | VSTORE at -17 dBm, model / transistors (V) | VSTORE at -3 dBm, high range, model / transistors (V) | 10 pF charge, model / transistors (us) |
|---|---|---|---|---|---|---|
| tt | 0.285 / 0.296 | 5.80 | 11.23 | 1.253 / 1.250 | 0.958 / 0.950 | 0.454 / 0.453 |
| ss_0C | 0.309 / 0.352 | 5.77 | 12.60 | 1.257 / 1.250 | 0.924 / 0.915 | 0.535 / 0.535 |
| ff_70C | 0.242 / 0.314 | 6.16 | 10.17 | 1.137 / 1.182 | 0.977 / 0.973 | 0.407 / 0.404 |

The whole macro charges 10 pF from 0.3 to 0.95 V at -12 dBm within 0.8% of the model at every
corner. The node capacitance holds the other blocks' share from their fed charge (3.86 to
4.14 pF) and the rectifier's from its ramp under RF (1.79 to 2.02 pF). A model with half the fitted current, which still agrees with the transistors at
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
