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
`bash .ci/run` on a clean clone (@RUN@). The rectifier core is the extracted layout (ext) in every
row that simulates it, and the other blocks are transistor schematics with junction areas and
estimated wire loads (sch). Each cell gives the worst figure at that corner, with the range where
a row has several points (its `at` values or 30 mismatch samples). "not run" means the row names
fewer corners. The table is printed by `python3 tools/results_table.py
build/signoff/hakus/spec/values.csv --limits signoff/hakus.limits.toml signoff/hakus.toml`.

@TABLE@

The drawn core alone (`signoff run signoff/hakus_rect.toml`, same CI run): @RECT@

Notes on the figures:

- The low range at -17 dBm is held by the regulator, so its figure is a lower bound from the
  bench's held runs (design notes, steady state at regulation).
- The storage clamp misses at tt and ss_0C. The regulator's fast path wakes only after VSTORE has
  risen about 100 mV at ss_0C (design notes, field arrival outruns the regulator). The row and
  its own low-range, device-voltage and arrival rows stand in `signoff/pending`, as do the two
  model rows (model not built yet).
- The corner crossings (slow and hot, fast and cold, fast and hot at 0.6 V, passives against
  devices) are in `doc/corner_crossings.rst`. Every block meets its rows there.

## Curves

Both ranges' efficiency into the load against available power (1 Mohm up to -12 dBm, then the
high range's locked loads of 40, 20 and 10 kohm), and their output current at -12 dBm with VSTORE
held, from `make pce-sweep CORNER=tt` with the extracted rectifier core and the other blocks as
schematics (`runs/pce_sweep_tt.csv`; `runs/pce_sweep_ss_0C.csv` and `runs/pce_sweep_ff_70C.csv`
hold the other corners). Each load point is where the held output current meets the load
resistor. From -17 to -9 dBm the regulator holds VSTORE near 1.25 V. At -20 dBm into 1 Mohm the
low range gives more than the high range at every corner (1.119 against 1.114 V at tt). At -3 dBm
into 10 kohm the high range gives 0.12 to 0.15 points less than the low range at every corner
(17.84 against 17.97% at tt), which stays open in `signoff/pending`. The low range delivers
22.95 uA at 1.0 V and 24.55 uA at 0.5 V from -12 dBm at tt (20.39 and 21.38 uA at ss_0C), above
the cold-start budget of 4 and 10 uA.

![PCE sweep](doc/pce_sweep_tt.png)

The threshold bench at tt without mismatch (`signoff sim signoff/hakus.toml threshold --corner tt
--samples 0`): EN asserts at 0.986 V and releases at 0.846 V. The plots are drawn by
`tools/plots.py` (`make plots THRESHOLD_RAW=...`).

![Threshold](doc/threshold_tt.png)

The drawn rectifier core (`build/gds/hakus_rect.gds` from `make layout`, drawn to PNG by
`layout/snapshot.py`):

![Rectifier core](doc/hakus_rect_layout.png)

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
| `make pce-sweep` | both ranges' output current against held VSTORE and efficiency against input power at `CORNER`, to `runs/`, on the extracted core |
| `make layout` | draws the rectifier core to `build/gds/hakus_rect.gds` and checks LU.b and the wide-line spacing rules |
| `make extract` | extracts the drawn core to `build/extracted/hakus_rect.spice` through `signoff extract` |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI |
| `make plots` | redraws the committed plots from `runs/` |
| `make model`, `coldstart`, `datasheet` | not built yet; they stop with an error |

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `hakus_top.spice` only connects them |
| `bench/` | ngspice decks, one a row family; `match.inc` is the source and L-match; `dev_*` are block benches |
| `hakus/` | the PCE, threshold and burst scripts, which read ngspice raw files with spicelib |
| `tests/` | pytest cases; the decks they simulate are in `tests/cases/`, the planted faults in `tests/faults/` |
| `layout/` | the rectifier core's drawing script, the LU.b and wide-line spacing check, the snapshot |
| `runs/` | recorded sweeps, each with the command that made it |
| `signoff/` | the locked limits (copied unchanged), the project's configuration and the pending list |
| `tools/` | match tuner, divider generator, PCE sweep, plots, results table, corner crossings |
| `doc/` | design review table, design notes, run times, corner crossings |

The locked limits are copied into `signoff/` with `rsync -rl --exclude pending` from the project's
shared lock folder and never edited here.
