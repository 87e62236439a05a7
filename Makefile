CONFIG := signoff/hakus.toml
CORNER ?= tt
JOBS ?= 1
BENCHES := lowrange highrange clamp threshold iq burst loop startup wake
PYTHON ?= python3

.PHONY: all bench $(addprefix bench-,$(BENCHES)) div tune pce-sweep plots test signoff \
	layout extract model coldstart datasheet clean

all: bench

bench: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

div:
	$(PYTHON) tools/gen_div.py

tune:
	$(PYTHON) tools/tune_match.py

pce-sweep:
	$(PYTHON) tools/pce_sweep.py --corner $(CORNER) --out runs/pce_sweep_$(CORNER).csv --jobs $(JOBS)

plots:
	$(PYTHON) tools/plots.py runs/pce_sweep_tt.csv $(THRESHOLD_RAW)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout extract model coldstart datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
