PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= func
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: setup demo test unit signoff bench sweep layout clean

setup: .venv/.done

.venv/.done: trim/pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	$(PYTHON) -m pip install --quiet -e trim
	touch $@

# whole sensor in both speeds, trimmed at 25 and 50 C
demo: setup layout
	SENSOR_WORKERS=$(JOBS) signoff sim signoff/ensign_therm.toml trim --corner $(CORNER)

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the drawn core, built and never committed
layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.py
	$(PYTHON_EXE) layout/osc_core.py

# layout picture, committed with the script that draws it
doc/osc_core_layout.png: layout/osc_core.py
	$(PYTHON_EXE) layout/osc_core.py --png $@

# one bench at one corner while designing
bench: setup layout
	signoff sim signoff/ensign_therm.toml $(BENCH) --corner $(CORNER)

# whole sensor from 0 to 70 C at each corner in both speeds, into records/sweep.csv
sweep: setup layout
	rm -f records/sweep.csv
	@status=0; for corner in tt slow fast; do \
		SENSOR_WORKERS=$(JOBS) signoff sim records/sweep.toml sweep --corner $$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
