CONFIG := signoff/hakus.toml
CORNER ?= tt
JOBS ?= 1
BENCHES := lowrange highrange clamp threshold iq iq_armed burst loop light_feed arrival startup wake fill model arming
CROSSINGS := ss_70C ff_0C ff_70C_0v6 ff_wcs ss_bcs
CROSSING_BENCHES := threshold loop startup lowrange fill
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/hakus_*.py))
BLOCK_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/hakus_*.toml))

.PHONY: all bench $(addprefix bench-,$(BENCHES)) crossings div tune tune-extracted pce-sweep plots test signoff \
	layout extract model coldstart datasheet clean

all: bench

bench: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

crossings: layout
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim tools/crossings.toml $$bench --corner $$corner || exit 1; done; done

div:
	$(PYTHON) tools/gen_div.py

tune:
	$(PYTHON) tools/tune_match.py

tune-extracted: extract
	$(PYTHON) tools/tune_match.py --extracted build/extracted/hakus_rect.spice

pce-sweep: extract
	$(PYTHON) tools/pce_sweep.py --corner $(CORNER) --out runs/pce_sweep_$(CORNER).csv --jobs $(JOBS) \
	  --extracted build/extracted

plots:
	$(PYTHON) tools/plots.py runs/pce_sweep_tt.csv runs/threshold_tt.csv

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# kit PCells one block at a time
layout:
	for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout GDS=build/gds/$$cell.gds klayout -zz -r layout/$$cell.py || exit 1; \
	  $(PYTHON) layout/check_rules.py build/gds/$$cell.gds --cell $$cell || exit 1; done

extract: layout
	for config in $(BLOCK_CONFIGS); do signoff extract $$config || exit 1; done

model: build/model/hakus.osdi

build/model/hakus.osdi: model/hakus.va
	mkdir -p build/model
	openvaf model/hakus.va -o $@

datasheet:
	$(PYTHON) tools/datasheet.py

coldstart: extract model
	$(PYTHON) tools/coldstart.py

clean:
	rm -rf build
