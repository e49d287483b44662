PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= func
CORNER ?= tt

.PHONY: setup demo test unit signoff bench clean

setup: .venv/.done

.venv/.done: trim/pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	$(PYTHON) -m pip install --quiet -e trim
	touch $@

# whole sensor in both speeds, trimmed at 25 and 50 C
demo: setup
	signoff sim signoff/ensign_therm.toml trim --corner $(CORNER)

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner while designing
bench: setup
	signoff sim signoff/ensign_therm.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
