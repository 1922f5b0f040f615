VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all ac test pytest signoff tables cells gds layout_png headroom linearity crossings rest datasheet clean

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
gds: build/gds/gyrator_core.gds

build/gds/gyrator_core.gds: layout/gyrator_core.py $(VENV)/done
	$(PYTHON) layout/gyrator_core.py $@

layout_png: gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tools/plot_layout.py build/gds/gyrator_core.gds doc/gyrator_core_layout.png

# MAIN JOB
ac: $(VENV)/done cells gds
	signoff sim signoff/filter.toml ladder_ac --corner $(CORNER)
	$(PYTHON) tools/plot_ac.py build/signoff/filter.sim.ladder_ac/spec/ladder_ac/$(CORNER)/ladder_ac.txt doc/ladder_ac_$(CORNER).png

# TESTS AND SIGN-OFF
test: tables pytest signoff

pytest: $(VENV)/done cells
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done cells gds
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# OUTSIDE CI
# gyrator_headroom probes devices by their schematic names, so it runs on the schematic.
headroom: $(VENV)/done cells gds
	for corner in ss_cold ss_cold_plow; do \
	  signoff sim benches/offline.toml gyrator_headroom --corner $$corner --schematic --at range_pin=0,1 || exit 1; done

linearity: $(VENV)/done cells gds
	for corner in ss_cold ff_cold; do signoff sim benches/offline.toml gm_hd3 --corner $$corner || exit 1; done

crossings: $(VENV)/done cells gds
	for corner in ss_cold_plow ff_hot_vlow ff_phigh; do \
	  signoff sim benches/offline.toml gyrator_headroom --corner $$corner --schematic --at range_pin=0,1 || exit 1; \
	  for bench in gm_char ladder_trim ladder_trim_250k ladder_thd ladder_noise ladder_noise_250k; do \
	    signoff sim benches/offline.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

# cmr at rest at every crossing of the supply and temperature ranges with tt, ss and ff, in both ranges
rest: $(VENV)/done cells gds
	signoff sim signoff/filter.toml ladder_rest --corner tt,ss_cold,ff_cold --at temp=-40,125 --at vdd=1.62,1.98 \
	  --at range_pin=0,1 -j 6 --out build/rest

# DATASHEET
# After make test: the curves and tables of doc/datasheet.md from that run of signoff/filter.toml, with the step
# response, supply rejection, stopband to 100 MHz, input range, the overload recovery of the 250 kHz range, the
# standby leakage at ff and 125 C, the buffer's recovery from a sampling kick, the supply current, model noise and
# range switch of the 250 kHz range, which no row judges, run here. The offset table comes from make offset.
# CI runs ladder_ac and supply at tt only, as their rows ask, so both are run again at every corner.
datasheet: $(VENV)/done cells gds
	@test -f build/signoff/filter/spec/values.csv || { echo "run make test first: build/signoff/filter/spec is missing"; exit 1; }
	@test -d build/offset/runs/spec || { echo "run make offset first: build/offset/runs is missing"; exit 1; }
	signoff sim benches/offline.toml ladder_step --corner tt --samples 0 --out build/datasheet/ladder_step
	signoff sim benches/offline.toml supply_rejection --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/supply_rejection
	signoff sim benches/offline.toml buffer_kick --corner tt,ss_cold,ss_hot,ff_cold --at preset=0,0.8,1.62 --samples 0 --out build/datasheet/buffer_kick
	signoff sim benches/offline.toml ladder_ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/ladder_ac
	signoff sim benches/offline.toml supply --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/supply
	signoff sim benches/offline.toml ladder_stopband --corner tt --samples 0 --out build/datasheet/ladder_stopband
	signoff sim benches/offline.toml ladder_dc --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/ladder_dc
	signoff sim benches/offline.toml ladder_overload_250k --corner tt,ss_cold,ss_hot,ff_cold --at range_pin=1 --at window=120u --samples 0 --out build/datasheet/ladder_overload_250k
	signoff sim benches/offline.toml supply --corner ff_hot_vlow,ff_hot_vhigh --samples 0 --out build/datasheet/supply_hot
	signoff sim benches/offline.toml supply --corner tt --at range_pin=1 --samples 0 --out build/datasheet/supply_250k
	signoff sim benches/offline.toml ladder_range_switch --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/ladder_range_switch
	signoff sim benches/offline.toml model_check_250k --corner tt --samples 0 --out build/datasheet/model_check_250k
	signoff sim benches/offline.toml model_check_full --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/datasheet/model_check
	$(PYTHON) tools/datasheet.py --spec build/signoff/filter/spec --offline build/datasheet \
	  --run "the signoff run of signoff/filter.toml by make test, and the ladder_step, supply_rejection, buffer_kick, ladder_ac, supply, ladder_stopband, ladder_dc, 250 kHz ladder_overload, ff 125 C supply, 250 kHz supply, range switch and model_check runs of make datasheet, and the offset runs of make offset, all on commit $$(git rev-parse --short HEAD) with $$(git status --porcelain --untracked-files=no | wc -l) files changed" 

clean:
	rm -rf build

# OUTPUT OFFSET
# Twenty seeded mismatch samples of the offset bench at tt, ss_cold and ss_hot in both ranges, on the extracted
# core. About 120 operating points of 15 s at six at a time.
OFFSET_CORNERS := tt,ss_cold,ss_hot

.PHONY: offset offset_budget

offset: $(VENV)/done cells gds
	signoff sim benches/offline.toml offset --corner $(OFFSET_CORNERS) --samples 20 --at range_pin=0,1 -j 6 --out build/offset/runs
	$(PYTHON) tools/offset_stats.py build/offset/runs --samples 20 --corners $(OFFSET_CORNERS) > build/offset/runs.md
	cat build/offset/runs.md

# offset_budget finds devices by their schematic names, so it runs on the schematic, and the same twenty samples
# of the schematic core at tt are its reference. The schematic writes each rest of seven output fingers as one device
# with m = 7, whose fingers share one draw, so those samples read high in the 1 MHz range.
offset_budget: $(VENV)/done cells gds
	signoff sim benches/offline.toml offset_budget --corner $(OFFSET_CORNERS) --schematic --samples 0 -j 2 --out build/offset/budget
	signoff sim benches/offline.toml offset_budget_250k --corner $(OFFSET_CORNERS) --schematic --samples 0 -j 2 --out build/offset/budget_250k
	signoff sim benches/offline.toml offset --corner tt --schematic --samples 20 --at range_pin=0,1 -j 6 --out build/offset/runs_schematic
	$(PYTHON) tools/offset_stats.py build/offset/runs_schematic --samples 20 --corners tt > build/offset/runs_schematic.md
	cat build/offset/runs_schematic.md
