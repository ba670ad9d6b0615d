# PELAD, the rail-to-rail ADC driver on IHP SG13G2: build, main job and checks (GNU make).
#
#   make            the netlists, then the main job: the buffer's settle, ac and iq benches at the
#                   typical corner through signoff sim, and a table of their figures
#   make netlists   cells/NAME.sch and .sym from cells/NAME.spice (tools/spice2sch.py), then
#                   build/cells/NAME.spice netlisted from cells/NAME.sch by xschem
#   make seq        the sequencer for ngspice's d_cosim (rtl/seq.mk)
#   make test       pytest
#   make check      what CI runs: pytest, the build from source, then signoff run on every
#                   configuration in signoff/; fails on a SIGNOFF FAIL or ERROR
#
# The hand-written cells/NAME.spice is each leaf's source. cells/NAME.sch and .sym are generated
# from it, say so, and are committed so that xschem users have the views; tests/test_cells.py fails
# when they are stale. build/ is never committed.

SHELL        := bash
.SHELLFLAGS  := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

PYTHON  ?= .venv/bin/python
XSCHEM  ?= xschem
SIGNOFF ?= signoff
export PDK := ihp-sg13g2

CELLS    := pelad_input pelad_fvf pelad_out pelad_gma pelad_bias
XSCHEMRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# top_is_subckt: the schematic netlists as a .subckt with its symbol's pins; undo_type memory:
# xschem runs started in the same second otherwise clash on their undo files (tool notes, Machine)
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

CONFIG       := signoff/pelad.toml
MAIN_BENCHES := settle ac iq
# The rows' own conditions at the typical corner, mismatch samples included where a row asks for
# them (settling_mismatch, supply_current). For the nominal circuit alone:
#   make SIM_FLAGS='--corner typ --samples 0'
SIM_FLAGS ?= --corner typ
# Every configuration; the *.limits.toml files are the locked parts that these include.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VIEWS    := $(foreach cell,$(CELLS),cells/$(cell).sch cells/$(cell).sym)
NETLISTS := $(CELLS:%=build/cells/%.spice)

include rtl/seq.mk

.PHONY: all main netlists views test check clean comp-removed gma-mismatch plots $(MAIN_BENCHES:%=sim-%)

all: main

# --- the leaf cells ---------------------------------------------------------------------------

netlists: $(NETLISTS)

views: $(VIEWS)

# One run of the generator writes both views of a cell; they are committed, never intermediate.
.NOTINTERMEDIATE: $(VIEWS)
cells/%.sch cells/%.sym: cells/%.spice tools/spice2sch.py
	$(PYTHON) tools/spice2sch.py $< -o cells

# xschem writes build/cells/NAME.spice; without a $HOME/.xschem some runs exit 1 and write
# nothing (tool notes, Machine), so the folder is made first.
build/cells/%.spice: cells/%.sch cells/%.sym
	@test -f '$(XSCHEMRC)' || { echo "no kit xschemrc at '$(XSCHEMRC)': set PDK_ROOT" >&2; exit 1; }
	@test -n "$${HOME:-}" || { echo "HOME is not set: xschem needs \$$HOME/.xschem" >&2; exit 1; }
	mkdir -p "$$HOME/.xschem" $(@D)
	rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile '$(XSCHEMRC)' --tcl '$(XSCHEM_TCL)' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }

# --- the main job: the buffer at the typical corner ---------------------------------------------

# Each bench's output goes to build/main/BENCH.log and its exit code to BENCH.rc, so that the
# table is printed for all three even when a row is unmet or a run failed.
$(MAIN_BENCHES:%=sim-%): sim-%: netlists seq
	@mkdir -p build/main
	@echo "$(SIGNOFF) sim $(CONFIG) $* $(SIM_FLAGS)"
	@status=0; $(SIGNOFF) sim $(CONFIG) $* $(SIM_FLAGS) > build/main/$*.log 2>&1 || status=$$?; \
	  echo $$status > build/main/$*.rc; cat build/main/$*.log

# The table is read from what signoff sim prints: one line 'BENCH CONDITIONS: name=value, ...'
# for each set of runs (a mismatch set gives least..greatest and sigma), and 'row NAME, STATUS: ...'
# for each row that the bench feeds.
define MAIN_TABLE
BEGIN { printf "\n%-7s %-28s %-20s %s\n", "bench", "conditions", "figure", "value" }
FNR == 1 { bench = FILENAME; sub(/.*\//, "", bench); sub(/\.log$$/, "", bench) }
index($$0, bench " ") == 1 && index($$0, ": ") {
    at = substr($$0, length(bench) + 2); cut = index(at, ": ")
    rest = substr(at, cut + 2); at = substr(at, 1, cut - 1)
    if (rest !~ /^[A-Za-z_][A-Za-z0-9_]*=/) { printf "%-7s %-28s %s\n", bench, at, rest; next }
    n = split(rest, parts, ", ")
    for (i = 1; i <= n; i++) {
        eq = index(parts[i], "=")
        printf "%-7s %-28s %-20s %s\n", bench, at, substr(parts[i], 1, eq - 1), substr(parts[i], eq + 1)
    }
}
/^row / { rows[++nrows] = bench ": " $$0 }
END { if (nrows) print ""; for (i = 1; i <= nrows; i++) print rows[i] }
endef
export MAIN_TABLE

main: $(MAIN_BENCHES:%=sim-%)
	@awk "$$MAIN_TABLE" $(MAIN_BENCHES:%=build/main/%.log)
	@failed=0; for bench in $(MAIN_BENCHES); do \
	  log=build/main/$$bench.log; status=$$(cat build/main/$$bench.rc); \
	  if grep -Eqi 'not measured|gave no value|traceback|error' $$log || ! grep -q '^row ' $$log; then \
	    failed=1; echo "$$bench: a run failed or printed no row (exit $$status, $$log)"; \
	  elif [ "$$status" != 0 ]; then \
	    echo "$$bench: a row is unmet at typical (exit $$status); it stands in signoff/pending"; fi; \
	done; \
	echo "Not a sign-off: the typical corner only ($(SIM_FLAGS)); make check runs the sign-off."; \
	exit $$failed

# --- recorded runs --------------------------------------------------------------------------------

# The datasheet's plots at typical: docs/settle_typ.png and docs/wake_typ.png (tools/plot_waves.py).
plots: netlists seq
	$(SIGNOFF) sim $(CONFIG) settle --corner typ --samples 0 > /dev/null 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) wake --corner typ > /dev/null 2>&1 || true
	$(PYTHON) tools/plot_waves.py

# Second review, case 1: which devices of one gma unit make its output current under mismatch;
# written to docs/gma_mismatch.txt, whose first line names tools/gma_mismatch.py.
gma-mismatch:
	$(PYTHON) tools/gma_mismatch.py 20 > docs/gma_mismatch.txt

# Review R3: the open loop with each compensation element removed in turn, at typical; the figures
# are written to docs/ac_comp_removed.md, which says that this target made it.
comp-removed: netlists
	@mkdir -p build/main
	$(SIGNOFF) sim $(CONFIG) ac_comp_removed --corner typ > build/main/ac_comp_removed.log 2>&1 || true
	@grep -q '^ac_comp_removed typ' build/main/ac_comp_removed.log || { cat build/main/ac_comp_removed.log; exit 1; }
	$(PYTHON) tools/comp_removed_table.py build/signoff/pelad.sim.ac_comp_removed/spec/ac_comp_removed/typ/run.log > docs/ac_comp_removed.md

# --- tests and the sign-off ---------------------------------------------------------------------

test:
	$(PYTHON) -m pytest tests

# pytest runs before the build: making the netlists regenerates the committed views from a newer
# cells/NAME.spice, which would hide a stale view from tests/test_cells.py. Every configuration is
# run whole even after one fails; SIGNOFF OPEN passes (what fails is on signoff/pending).
check:
	@echo "== signoff/pending: open items, still run and printed"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi
	$(MAKE) test
	$(MAKE) netlists seq
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/check
	@failed=0; verdicts=""; for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  echo "== $(SIGNOFF) run $$config (log: $$log)"; \
	  status=0; $(SIGNOFF) run $$config 2>&1 | tee $$log || status=$$?; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) failed=1;; esac; \
	  [ "$$status" = 0 ] || failed=1; \
	  verdicts="$$verdicts$$config (exit $$status): $$verdict"$$'\n'; \
	done; \
	printf '\n%s' "$$verdicts"; exit $$failed

clean:
	rm -rf build
