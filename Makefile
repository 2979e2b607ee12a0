# ----------------------------------------------------------------------------
# Makefile  lubfilter build, simulation and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RANGE    ?= slow
CORNER   ?= tt_27C_0v60
STAMP    := build/.python-deps

.PHONY: all tables sim test pending plots results layout layout-png pex model sweeps clean

all: test

# ---- Python packages (numpy for the tools, pytest for the tests)
$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ---- gm/ID and gmb/ID tables
tables: $(STAMP)
	@command -v ngspice >/dev/null 2>&1 || { echo "tables: ngspice is not on PATH" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || \
		{ echo "tables: no sky130A kit under PDK_ROOT=\"$(PDK_ROOT)\"" >&2; exit 1; }
	$(PYTHON) tools/tables.py

# ---- transistor benches of one range at one corner, on the drawn core
sim: $(STAMP) layout
	$(PYTHON) tools/sim.py $(RANGE) $(CORNER)

# ---- measurement tests, the drawn core, sign-off of every configuration, what is open
test: $(STAMP)
	$(PYTHON) -m pytest tests -q
	$(MAKE) --no-print-directory layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# ---- datasheet curves, from the raw files of the last sign-off run
plots: $(STAMP)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@test -d build/signoff/lubfilter/spec || signoff run signoff/lubfilter.toml
	$(PYTHON) tools/plots.py

# ---- results tables of README and datasheet, from the last sign-off runs
results:
	$(PYTHON) tools/results.py

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# ---- conveyor core layout (gdstk), and its picture for the datasheet
layout: $(STAMP)
	$(PYTHON) layout/core.py build/gds/lub_ccii.gds

layout-png: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/layout_png.py build/gds/lub_ccii.gds doc/plots/layout.png

# ---- views not built yet
pex model sweeps:
	@echo "$@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
