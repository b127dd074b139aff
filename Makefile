PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables sizes stage test pytest signoff clean

all: tables sizes stage

tables: build/tables/tt/delay.csv

build/tables/tt/delay.csv: sizing/tables.py sizing/spice.py signoff/mdac.limits.toml
	$(PYTHON) -m sizing.tables --jobs 5

sizes: tables
	$(PYTHON) -m sizing.size --check

stage: sizes
	$(SIGNOFF) sim signoff/mdac.toml stage --corner tt --samples 0

pytest: tables
	$(PYTHON) -m pytest -q tests

signoff: sizes
	@for config in $(RUNS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
