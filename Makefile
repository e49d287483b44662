PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= sensor
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: setup demo test unit signoff bench sweep model-curve model-blocks trim-mismatch speed-change slow-cases resolution plots flow layout clean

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

# the conversion counter through the stock OpenROAD flow, into build/flow
flow:
	python3 flow/run.py

doc/therm_counter_layout.png: flow/png.py
	python3 flow/run.py
	$(PYTHON_EXE) flow/png.py --png $@

# one bench at one corner while designing
bench: setup layout
	signoff sim signoff/ensign_therm.toml $(BENCH) --corner $(CORNER)

# whole sensor from 0 to 70 C at each corner in both speeds, into records/sweep.csv
sweep: setup layout
	rm -f records/sweep.csv
	@status=0; for corner in tt slow fast; do \
		SENSOR_WORKERS=$(JOBS) signoff sim records/sweep.toml sweep --corner $$corner || status=1; \
	done; exit $$status

# the model's period from 0 to 70 C in 1 C steps at each corner, beside the sweep
model-curve: setup layout
	rm -f records/model_curve.csv
	@status=0; for corner in tt slow fast; do \
		signoff sim records/sweep.toml model_curve --corner $$corner || status=1; \
	done; exit $$status

# trimmed error at 20, 37 and 60 C over 20 fixed-seed mismatch samples at tt, in 1x
trim-mismatch: setup layout
	rm -f records/trim_mismatch.csv
	SENSOR_WORKERS=1 signoff sim -j $(JOBS) records/sweep.toml trim_mismatch --corner tt --samples 20

# SPEED changed in mid-conversion, both ways and in either half of a period, at tt
speed-change: setup layout
	SENSOR_WORKERS=$(JOBS) signoff sim records/sweep.toml speedchange --corner tt

# every slow-corner case at each tolerance set and largest step, stops kept, into
# records/slow_cases.csv; each pass (settings:samples) runs the nominal cases, then that
# many mismatch samples at 0 C, and the tight reference runs on one core beside the passes
SLOW_PASSES := bench/800,bench/400:10 tight/400:10 tight/800:5
slow-cases: setup layout
	rm -f records/slow_cases.csv
	mkdir -p build/slow_cases
	@status=0; \
	SENSOR_WORKERS=1 signoff sim --out build/slow_cases/reference records/sweep.toml slow_cases \
		--corner slow -D slow_settings=reference > build/slow_cases/reference.log 2>&1 & \
	reference=$$!; \
	for pass in $(SLOW_PASSES); do \
		settings=$${pass%:*}; samples=$${pass#*:}; \
		SENSOR_WORKERS=$$(($(JOBS) - 1)) signoff sim --out build/slow_cases/nominal \
			records/sweep.toml slow_cases --corner slow -D slow_settings=$$settings || status=1; \
		SENSOR_WORKERS=1 signoff sim -j $$(($(JOBS) - 1)) --out build/slow_cases/samples \
			records/sweep.toml slow_cases --corner slow --samples $$samples \
			-D slow_settings=$$settings || status=1; \
	done; \
	wait $$reference || status=1; cat build/slow_cases/reference.log; exit $$status

# the model's values beside the transistors' at 0, 37 and 70 C at tt
model-blocks: setup layout
	rm -f records/model_blocks.csv
	SENSOR_WORKERS=$(JOBS) signoff sim records/sweep.toml model_blocks --corner tt

# resolution of one 1x conversion from 20 to 70 C at tt, into records/resolution.csv
# 0 and 10 C are left out because the noise bench's operating points fall back to transient
# ones there: its run at 0 C overran the bench's 5 minutes, and the one at 10 C took 9
# minutes and gave a temperature slope of -57 %/C, which the bench now refuses
RESOLUTION_TEMPS := 20,30,40,50,60,70
resolution: setup
	mkdir -p build/resolution
	signoff sim -j $(JOBS) --out build/resolution/runs signoff/ensign_therm.toml noise --corner tt \
		--at temp=$(RESOLUTION_TEMPS) > build/resolution/noise.log; \
		status=$$?; cat build/resolution/noise.log; exit $$status
	$(PYTHON) benches/collect.py build/resolution/noise.log records/resolution.csv \
		--temps $(RESOLUTION_TEMPS)

# the datasheet's curves from the records, into doc
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
