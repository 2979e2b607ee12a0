# ----------------------------------------------------------------------------
# Makefile  lubfilter build, simulation and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := bp lp psr noise thd thd400 idd offset loop startup late psrdiv
# steps RANGE itself
STEPPED  := rangestep
CORNERS  := tt_27C_0v60 ss_0C_0v54 ff_70C_0v66
RANGES   := slow fast
RANGE    ?= slow
CORNER   ?= tt_27C_0v60
STAMP    := build/.python-deps

.PHONY: all tables sim test pending plots layout pex model sweeps clean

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

# ---- transistor benches at one corner and range
sim: $(STAMP)
	@case " $(RANGES) " in *" $(RANGE) "*) ;; *) echo "sim: RANGE must be one of: $(RANGES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "sim: CORNER must be one of: $(CORNERS)" >&2; exit 2;; esac
	@rng=$$( [ "$(RANGE)" = fast ] && echo 1 || echo 0 ); status=0; \
	for bench in $(BENCHES); do \
		signoff sim signoff/lubfilter.toml $$bench --corner $(CORNER) --at rng=$$rng || status=1; \
	done; \
	for bench in $(STEPPED); do \
		signoff sim signoff/lubfilter.toml $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# ---- measurement tests, then sign-off of every configuration, then what is open
test: $(STAMP)
	$(PYTHON) -m pytest tests -q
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

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# ---- views not built yet
layout pex model sweeps:
	@echo "$@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
