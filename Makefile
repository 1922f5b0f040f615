VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all ac test pytest signoff tables cells headroom linearity crossings clean

all: ac

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# SOURCES
tables: $(VENV)/done
	$(PYTHON) tools/gmid.py

cells: $(VENV)/done
	$(PYTHON) tools/cap_trim.py

# LAYOUT
.PHONY: gds
gds: build/gds/gyrator_core.gds

build/gds/gyrator_core.gds: layout/gyrator_core.py $(VENV)/done
	$(PYTHON) layout/gyrator_core.py $@

# MAIN JOB
ac: $(VENV)/done cells
	signoff sim signoff/filter.toml ladder_ac --corner $(CORNER)
	$(PYTHON) tools/plot_ac.py build/signoff/filter.sim.ladder_ac/spec/ladder_ac/$(CORNER)/ladder_ac.txt doc/ladder_ac_$(CORNER).png

# TESTS AND SIGN-OFF
test: tables pytest signoff

pytest: $(VENV)/done cells
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done cells
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# OUTSIDE CI
headroom: $(VENV)/done cells
	for corner in ss_cold ss_cold_plow; do signoff sim benches/offline.toml gyrator_headroom --corner $$corner; done

linearity: $(VENV)/done cells
	for corner in ss_cold ff_cold; do signoff sim benches/offline.toml gm_hd3 --corner $$corner; done

clean:
	rm -rf build
