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

RESULTS_TABLE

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
| `make pce-sweep` | output current against VSTORE at -12 dBm and efficiency against input power, to `runs/` |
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
