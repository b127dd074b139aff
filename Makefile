PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
STAGE_SIM := build/signoff/mdac.sim.stage/spec

.PHONY: all packages tables sizes layout stage crossed test pytest signoff clean

all: packages tables sizes stage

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

# Outside CI: the shortest bench of each block at the crossed conditions, into build/crossed/results.md.
crossed: sizes
	$(PYTHON) benches/blocks/crossed.py --jobs 2

pytest: tables
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/draw.py

signoff: sizes layout
	@for config in $(RUNS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
