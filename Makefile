PYTHON ?= python3
export FLOW_HOME ?= /opt/orfs/flow
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
# signoff runs half as many benches as there are cores, and each stage run keeps two decks busy,
# so every core carries one deck. A quarter kept the CPU lower but took the clean-clone run
# past 52 minutes before the stage's mismatch samples were done, too close to the 120-minute limit.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : 1 )))
STAGE_SIM := build/signoff/mdac.sim.stage/spec
MODEL_SIM := build/signoff/mdac.sim.model/spec

.PHONY: all packages tables sizes layout stage model calbench calflow spectra plots crossed test pytest signoff clean

all: packages tables sizes stage model calbench calflow

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: build/tables/tt/delay.csv

build/tables/tt/delay.csv: sizing/tables.py sizing/spice.py signoff/mdac.limits.toml
	$(PYTHON) -m sizing.tables --jobs 5

sizes: tables
	$(PYTHON) -m sizing.size --check

# A missed row is a result and leaves make's status at 0; a bench run that failed is an error.
stage: sizes layout
	@mkdir -p build
	@$(SIGNOFF) sim signoff/mdac.toml stage --corner tt --samples 0 > build/stage_tt.log 2>&1; \
	cat build/stage_tt.log; cat $(STAGE_SIM)/table.md; \
	for run in $(STAGE_SIM)/stage/*/; do \
	  if [ -f $$run/failed ] || [ ! -f $$run/finished ]; then echo "stage bench failed in $$run"; exit 1; fi; \
	done

model: sizes layout
	@mkdir -p build
	@$(SIGNOFF) sim signoff/mdac.toml model --corner tt > build/model_tt.log 2>&1; \
	cat build/model_tt.log; cat $(MODEL_SIM)/table.md; \
	for run in $(MODEL_SIM)/model/*/; do \
	  if [ -f $$run/failed ] || [ ! -f $$run/finished ]; then echo "model bench failed in $$run"; exit 1; fi; \
	done

calbench:
	@mkdir -p build/runs/calbench
	SIGNOFF_DIR=$(CURDIR)/build/runs/calbench $(PYTHON) tb/calbench.py

calflow:
	@mkdir -p build/runs/calflow
	SIGNOFF_DIR=$(CURDIR)/build/runs/calflow $(PYTHON) flow/calflow.py

# Outside CI: 16384-sample spectra of the model pipeline on each corner's parameters from the
# last signoff run, into build/spectra/results.md. A corner without parameters is listed as missing.
spectra:
	$(PYTHON) benches/spectra.py --samples 16384

# Outside CI: the datasheet plots. The trim sweep runs both probes at every code on the tt, ss
# and ff parts (about 22 CPU minutes a corner); the spectrum takes the model run of `make model`.
SWEEP_CORNERS := tt ss_hot ff_hot
plots: layout
	$(PYTHON) doc/plots.py --deadzone
	@for c in $(SWEEP_CORNERS); do \
	  MDAC_TRIM_SWEEP=1 MDAC_JOBS=2 $(SIGNOFF) sim -j 1 --at fclk=50e6 --out build/runs/plots-sweep-$$c \
	    signoff/mdac.toml stage --corner $$c --samples 0 > build/runs/plots-sweep-$$c.log 2>&1; \
	  test -f build/runs/plots-sweep-$$c/spec/stage/$${c}_fclk_50000000.0/trim_sweep.csv || { echo "trim sweep failed at $$c"; exit 1; }; \
	done
	$(PYTHON) doc/plots.py --trim $(foreach c,$(SWEEP_CORNERS),build/runs/plots-sweep-$(c)/spec/stage/$(c)_fclk_50000000.0)
	$(PYTHON) doc/plots.py --spectrum

# Outside CI: the shortest bench of each block at the crossed conditions, into build/crossed/results.md.
crossed: sizes
	$(PYTHON) benches/blocks/crossed.py --jobs 2

pytest: tables
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/draw.py

signoff: sizes layout
	@for config in $(RUNS); do echo "signoff run -j $(SIGNOFF_JOBS) $$config"; $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
