# ----------------------------------------------------------------------------
# Makefile  lubfilter build, simulation and sign-off
# ----------------------------------------------------------------------------

# the Python packages live in a virtual environment under build/, so that a system
# python3 that its distribution marks externally managed serves as well (finding G6);
# its bin/ leads PATH, so the sign-off's post commands (python3 tools/...) run in it too
VENV     := build/venv
PYTHON   := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RANGE    ?= slow
CORNER   ?= tt_27C_0v60
STAMP    := build/.python-deps

.PHONY: all tables sim test pending plots results recorded layout extracted layout-png pex model sweeps clean

all: test

# ---- Python packages (numpy and scipy for the tools, gdstk for the layout, pytest for
# the tests), in the virtual environment
$(STAMP): requirements.txt
	@mkdir -p build
	@test -x $(PYTHON) || python3 -m venv $(VENV) || { \
		echo "python: python3 -m venv failed (Debian and Ubuntu: apt-get install python3-venv)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ---- gm/ID and gmb/ID tables
tables: $(STAMP)
	@command -v ngspice >/dev/null 2>&1 || { echo "tables: ngspice is not on PATH" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || \
		{ echo "tables: no sky130A kit under PDK_ROOT=\"$(PDK_ROOT)\"" >&2; exit 1; }
	$(PYTHON) tools/tables.py

# ---- transistor benches of one range at one corner, on the drawn core
sim: $(STAMP) extracted
	$(PYTHON) tools/sim.py $(RANGE) $(CORNER)

# ---- measurement tests, the model, the drawn core, sign-off of every configuration,
# what is open
test: $(STAMP)
	$(PYTHON) -m pytest tests -q
	$(MAKE) --no-print-directory model
	$(MAKE) --no-print-directory extracted
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# ---- datasheet curves, from the raw files of the last sign-off run
plots: $(STAMP)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@test -d build/signoff/lubfilter/spec || signoff run signoff/lubfilter.toml
	@test -d build/recorded || $(MAKE) --no-print-directory recorded
	$(PYTHON) tools/plots.py

# ---- benches that no row reads (hp, psrdiv, rangestep) at every corner: build/recorded/
recorded: $(STAMP) extracted
	$(PYTHON) tools/recorded.py

# ---- results tables of README and datasheet, from the last sign-off runs
results: $(STAMP)
	$(PYTHON) tools/results.py

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# ---- conveyor core layout (gdstk), and its picture for the datasheet
layout: $(STAMP)
	$(PYTHON) layout/core.py build/gds/lub_ccii.gds

# ---- the drawn core's extraction with RZ's lengths times {rtc}, on which every
# configuration signs lub_ccii off (their `extracted` key): build/extracted/lub_ccii_rtc.spice
extracted: layout
	$(PYTHON) tools/rtc_extract.py signoff/lub_ccii.toml lub_ccii

layout-png: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/layout_png.py build/gds/lub_ccii.gds doc/plots/layout.png

# ---- the drawn core's extraction with {rtc} (build/extracted/lub_ccii_rtc.spice), and
# the band-pass filter run on it at CORNER in both ranges. signoff sim must run that
# netlist (the `extracted` key), and its closing line must not name lub_ccii among the
# schematics. Its exit status is not used: a run in one range misses the other range's rows.
pex: extracted
	@mkdir -p build/pex; status=0; \
	for rng in 0 1; do \
		out=build/pex/bp_rng$$rng; \
		OMP_NUM_THREADS=1 signoff sim signoff/lubfilter.toml bp --corner $(CORNER) \
			--at rng=$$rng --out $$out > $$out.log 2>&1; \
		if ! grep -q "^bp $(CORNER) rng=$$rng" $$out.log; then \
			cat $$out.log >&2; echo "pex: no bp figures in range $$rng" >&2; status=1; continue; fi; \
		if grep "^Not a sign-off" $$out.log | grep -q "lub_ccii"; then \
			echo "pex: lub_ccii was simulated as its schematic" >&2; status=1; fi; \
		if ! head -1 $$out/netlists/lub_ccii.spice | grep -q "extracted by the project" || \
		   [ "$$(grep -c '\*rtc}' $$out/netlists/lub_ccii.spice)" != "$$(grep -c '\*rtc}' build/extracted/lub_ccii_rtc.spice)" ]; then \
			echo "pex: the run's core netlist is not build/extracted/lub_ccii_rtc.spice" >&2; status=1; fi; \
		echo "extracted core, range $$rng: $$(grep "^bp $(CORNER) rng=$$rng" $$out.log)"; \
	done; exit $$status

# ---- the behavioural model, compiled by OpenVAF; the bench `model` fits its parameters
model: build/model/lubfilter.osdi

build/model/lubfilter.osdi: model/lubfilter.va
	@command -v openvaf >/dev/null 2>&1 || { echo "model: openvaf is not on PATH" >&2; exit 1; }
	@mkdir -p build/model
	openvaf -o $@ model/lubfilter.va

# ---- THD against amplitude on the model fitted at each corner, with the transistor
# points at 300 and 400 mVpp: build/sweeps/*.csv, doc/plots/thd_amplitude.png
sweeps: $(STAMP) model extracted
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/sweeps.py

clean:
	rm -rf build
