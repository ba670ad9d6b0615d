# PELAD build and checks

SHELL        := bash
.SHELLFLAGS  := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
XSCHEM  ?= xschem
# the klayout module: the venv's if it has one, else the one that the EDA tools bring
LAYOUT_PYTHON ?= $(shell $(PYTHON) -c 'import klayout' 2>/dev/null && echo $(PYTHON) || echo $${PYTHON_EXE:-python3})
SIGNOFF ?= signoff
export PDK := ihp-sg13g2

CELLS    := pelad_input pelad_fvf pelad_out pelad_gma pelad_bias
XSCHEMRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem runs started in the same second clash on their undo files unless undo is kept in memory.
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

# OpenBLAS picks its kernels by the CPU, and the model's stiff integration of a small step
# stalled or stopped with the SkylakeX and Prescott kernels (notes/openblas-kernel-transient.md);
# one kernel and one thread keep the model's runs the same on every machine.
export OPENBLAS_CORETYPE := Haswell
export OPENBLAS_NUM_THREADS := 1

CONFIG       := signoff/pelad.toml
MAIN_BENCHES := settle ac iq
SWEEPS       := typ slow slow_cold fast
# Mismatch samples are included where a row asks for them; --samples 0 leaves them out.
SIM_FLAGS ?= --corner typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VIEWS    := $(foreach cell,$(CELLS),cells/$(cell).sch cells/$(cell).sym)
NETLISTS := $(CELLS:%=build/cells/%.spice)

include rtl/seq.mk

.PHONY: all main netlists views test check clean comp-removed gma-mismatch plots fit fits model-vs-ac crossings ugb-limit \
	model-thdn datasheet sweep-mismatch $(SWEEPS:%=sweep-%) \
	layout layout-png core-netlist layout-rules seq-sim seq-flow $(MAIN_BENCHES:%=sim-%)

all: main

# --- Python venv ---------------------------------------------------------------------------------

# The folder is dated back until pip has finished, so that a failed install is retried. A .venv
# that is a link belongs to another checkout and is used as it is.
$(VENV): requirements.txt
	@if [ -L $@ ]; then echo "$@ is a link: left as it is"; exit 0; fi; \
	  echo "making $@ from requirements.txt"; \
	  test -x $@/bin/python || /usr/bin/python3 -m venv $@; \
	  touch -d @0 $@; \
	  $@/bin/pip install -r requirements.txt; \
	  touch $@

# --- leaf cells ----------------------------------------------------------------------------------

netlists: $(NETLISTS)

views: $(VIEWS)

# One generator run writes both views, and they are committed.
.NOTINTERMEDIATE: $(VIEWS)
cells/%.sch cells/%.sym: cells/%.spice tools/spice2sch.py | $(VENV)
	$(PYTHON) tools/spice2sch.py $< -o cells

# Without $HOME/.xschem some xschem runs exit 1 and write nothing.
build/cells/%.spice: cells/%.sch cells/%.sym
	@test -f '$(XSCHEMRC)' || { echo "no kit xschemrc at '$(XSCHEMRC)': set PDK_ROOT" >&2; exit 1; }
	@test -n "$${HOME:-}" || { echo "HOME is not set: xschem needs \$$HOME/.xschem" >&2; exit 1; }
	mkdir -p "$$HOME/.xschem" $(@D)
	rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile '$(XSCHEMRC)' --tcl '$(XSCHEM_TCL)' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }

# --- drawn core ----------------------------------------------------------------------------------

MAGIC    ?= magic
MAGICRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/pelad_core.gds
# The gma cell's source can be pointed elsewhere while its new design is finished.
CORE_CELLS ?= cells/pelad_fvf.spice cells/pelad_out.spice cells/pelad_gma.spice

layout: $(CORE_GDS)

$(CORE_GDS): layout/pelad_core.tcl
	@test -f '$(MAGICRC)' || { echo "no kit magicrc at '$(MAGICRC)': set PDK_ROOT" >&2; exit 1; }
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile '$(MAGICRC)' $(abspath layout/pelad_core.tcl) < /dev/null > magic.log 2>&1
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no $@" >&2; exit 1; }

# the picture of the core in the README
layout-png: $(CORE_GDS) | $(VENV)
	$(LAYOUT_PYTHON) layout/render.py $(CORE_GDS) doc/layout.png

# the core and the cells it holds, without the estimated wire loads
core-netlist: build/cells/pelad_core.spice

build/cells/pelad_core.spice: spice/pelad_core.spice $(CORE_CELLS)
	mkdir -p $(@D)
	{ echo "* pelad_core with its cells, for LVS"; \
	  grep -v '^CW' spice/pelad_core.spice | sed 's/ *;.*//'; \
	  for cell in $(CORE_CELLS); do sed 's/ *;.*//' $$cell; done; } > $@

# the kit's latch-up and wide-metal spacing rules, measured on the drawn core
layout-rules: $(CORE_GDS) | $(VENV)
	$(LAYOUT_PYTHON) tools/layout_rules.py $(CORE_GDS)

# --- main job at typical -------------------------------------------------------------------------

# Keep each bench's log and exit code, so that the table is printed even after a failed run.
$(MAIN_BENCHES:%=sim-%): sim-%: netlists seq layout core-netlist $(VENV)
	@mkdir -p build/main
	@echo "$(SIGNOFF) sim $(CONFIG) $* $(SIM_FLAGS)"
	@status=0; $(SIGNOFF) sim $(CONFIG) $* $(SIM_FLAGS) > build/main/$*.log 2>&1 || status=$$?; \
	  echo $$status > build/main/$*.rc; cat build/main/$*.log

# tabulate the 'BENCH CONDITIONS: name=value, ...' and 'row NAME' lines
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

# An unmet row does not fail the job, a failed run does.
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

# --- sequencer ----------------------------------------------------------------------------------

# the testbench and reset test in Icarus
seq-sim: $(VENV)
	$(SIGNOFF) sim $(CONFIG) seq_sim --corner typ

# the stock flow to a routed layout, and its timing at the slow and fast corners
seq-flow: $(VENV)
	$(SIGNOFF) sim $(CONFIG) seq_flow --corner typ

# --- recorded runs -------------------------------------------------------------------------------

# draw the datasheet curves
plots: netlists seq layout core-netlist $(VENV)
	$(SIGNOFF) sim $(CONFIG) settle --corner typ --samples 0 > /dev/null 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) wake --corner typ > /dev/null 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) ac --corner typ --at cload=2p,10p,20p -j 3 > /dev/null 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) thd --corner typ --samples 0 > /dev/null 2>&1 || true
	$(PYTHON) tools/plot_waves.py

# write the tables of the datasheet and the README from the runs that make check leaves
datasheet: $(VENV)
	$(PYTHON) tools/datasheet.py --run signoff/pelad.toml=build/signoff/pelad \
	  --run signoff/pelad_core.toml=build/signoff/pelad_core --doc doc/datasheet.md --also README.md

# Record every bench with a row at one corner set: make sweep-slow. The record keeps the exit
# status and the rows that were not measured, so a failed run is recorded too.
SWEEP_BENCHES := ac settle thd wake pd iq noise offset gmcm outstage localloop vmid
$(SWEEPS:%=sweep-%): sweep-%: netlists seq layout core-netlist $(VENV)
	@mkdir -p build/sweeps doc/sweeps
	status=0; $(SIGNOFF) sim $(CONFIG) $(SWEEP_BENCHES) --corner $* --samples 0 -j 2 \
	  --out build/sweeps/$* > build/sweeps/$*.log 2>&1 || status=$$?; \
	  $(PYTHON) tools/datasheet.py --sim $(CONFIG)=build/sweeps/$* --title "Corner $*" \
	  --command "make sweep-$*: signoff sim $(CONFIG) ... --corner $* --samples 0, exit $$status" \
	  > doc/sweeps/$*.md

# the mismatch rows' benches with their fixed-seed samples at typical
MISMATCH_BENCHES := settle iq thd offset
sweep-mismatch: netlists seq layout core-netlist $(VENV)
	@mkdir -p build/sweeps doc/sweeps
	status=0; $(SIGNOFF) sim $(CONFIG) $(MISMATCH_BENCHES) --corner typ -j 2 \
	  --out build/sweeps/mismatch > build/sweeps/mismatch.log 2>&1 || status=$$?; \
	  $(PYTHON) tools/datasheet.py --sim $(CONFIG)=build/sweeps/mismatch --title "Mismatch at typical" \
	  --command "make sweep-mismatch: signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner typ, exit $$status" \
	  > doc/sweeps/mismatch.md

# record the gma pairs' currents under mismatch
gma-mismatch: $(VENV)
	$(PYTHON) tools/gma_mismatch.py 20 > doc/gma_mismatch.txt

# record the open loop without each compensation element
comp-removed: netlists layout core-netlist $(VENV)
	@mkdir -p build/main
	$(SIGNOFF) sim $(CONFIG) ac_comp_removed --corner typ > build/main/ac_comp_removed.log 2>&1 || true
	@grep -q '^ac_comp_removed typ' build/main/ac_comp_removed.log || { cat build/main/ac_comp_removed.log; exit 1; }
	$(PYTHON) tools/comp_removed_table.py build/signoff/pelad.sim.ac_comp_removed/spec/ac_comp_removed/typ/command.log > doc/ac_comp_removed.md

# fit the nodal model at one corner: make fit CORNER=slow
CORNER ?= typ
FIT_RUN = build/signoff/pelad.sim.fit/spec/fit/$(CORNER)
fit: netlists seq layout core-netlist $(VENV)
	$(SIGNOFF) sim $(CONFIG) fit --corner $(CORNER) --samples 0
	mkdir -p model/fit
	cp $(FIT_RUN)/fit.toml model/fit/$(CORNER).toml
	$(PYTHON) -m model.smallsignal model/fit/$(CORNER).toml

# refit every corner one after another, then remake the record at typical, which fits typical
FIT_CORNERS := typ slow slow_cold fast
fits: netlists seq layout core-netlist $(VENV)
	for corner in $(filter-out typ,$(FIT_CORNERS)); do $(MAKE) fit CORNER=$$corner; done
	$(MAKE) model-vs-ac

# record the fitted model beside ngspice ac at typical, 2 to 20 pF. The ac bench exits 1 when
# a row is unmet, so its status is not checked; the tool fails on a missing run file.
AC_RUNS := build/signoff/pelad.sim.ac/spec/ac
AC_AT   := 2p,5p,10p,20p
comma   := ,
model-vs-ac: netlists seq layout core-netlist $(VENV)
	$(MAKE) fit CORNER=typ
	$(SIGNOFF) sim $(CONFIG) ac --corner typ --at cload=$(AC_AT) -j 2 || true
	$(PYTHON) tools/model_vs_ac.py model/fit/typ.toml \
	  $(foreach load,$(subst $(comma), ,$(AC_AT)),--run $(load)=$(AC_RUNS)/typ_cload_$(load)) \
	  > build/model_vs_ac.md
	mv build/model_vs_ac.md doc/model_vs_ac.md

# record the model's long THD+N record at typical
THDN_RUN := build/signoff/pelad.sim.model_thdn/spec/model_thdn/typ
model-thdn: netlists seq layout core-netlist $(VENV)
	$(SIGNOFF) sim $(CONFIG) model_thdn --corner typ --samples 0
	cp $(THDN_RUN)/model_thdn.md doc/model_thdn.md

# record the PMP trade on the fits and the current that 40 MHz at slow would need
UGB_RUNS := build/ugb
ugb-limit: netlists seq layout core-netlist $(VENV)
	@mkdir -p $(UGB_RUNS)
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --samples 0 -j 2 --out $(UGB_RUNS)/ac > $(UGB_RUNS)/ac.log 2>&1 || true
	for bench in budget gma outstage; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner typ --samples 0 --out $(UGB_RUNS)/$$bench > $(UGB_RUNS)/$$bench.log 2>&1 || true; \
	done
	$(SIGNOFF) sim $(CONFIG) iq --corner typ --samples 20 -j 2 --out $(UGB_RUNS)/iq > $(UGB_RUNS)/iq.log 2>&1 || true
	{ echo "# Figures of the UGB limit"; echo; \
	  echo "Generated by \`make ugb-limit\` (model/limit.py) from the committed fits and the runs of ac at slow, budget, gma and outstage at typ, and iq at typ over 20 mismatch samples."; \
	  echo; $(PYTHON) -m model.limit $(FIT_CORNERS:%=model/fit/%.toml) --ac $(UGB_RUNS)/ac/spec/values.csv \
	  --budget $(UGB_RUNS)/budget.log --gma $(UGB_RUNS)/gma.log --outstage $(UGB_RUNS)/outstage.log \
	  --iq $(UGB_RUNS)/iq.log; } > $(UGB_RUNS)/limit.md
	mv $(UGB_RUNS)/limit.md notes/ugb/limit-figures.md

# record each block's shortest bench at the crossings of the specification's ranges, the ac
# bench at 20 pF at every crossing of the supply and temperature ranges and at the corners, and
# the handover bench at the tt and ss crossings at 3.0 V (its row's own at: 3.0 V, -40 and 105 C)
CROSS_BENCHES := gmcm outstage vmid settle gma localloop
crossings: netlists seq layout core-netlist $(VENV)
	for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim tools/crossings.toml $$bench --samples 0 -j 2 > build/crossings.$$bench.log 2>&1 || true; \
	done
	$(SIGNOFF) sim tools/crossings_ac.toml ac --at cload=20p --samples 0 -j 4 \
	  > build/crossings.ac.log 2>&1 || true
	$(SIGNOFF) sim signoff/pelad.toml achand --corner typ,slow --samples 0 -j 4 \
	  --out build/signoff/crossings.sim.achand > build/crossings.achand.log 2>&1 || true
	$(PYTHON) tools/crossings_table.py $(foreach b,$(CROSS_BENCHES),$(b)=build/signoff/crossings.sim.$(b)) \
	  ac=build/signoff/crossings_ac.sim.ac achand=build/signoff/crossings.sim.achand > doc/crossings.md

# --- tests and sign-off --------------------------------------------------------------------------

test: $(VENV)
	$(PYTHON) -m pytest tests

# pytest runs before the build, because the build regenerates the committed views and would hide
# a stale one. Every configuration is run even after one fails, and SIGNOFF OPEN passes.
check:
	@echo "== signoff/pending: open items, still run and printed"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi
	$(MAKE) test
	$(MAKE) netlists seq layout core-netlist layout-rules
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
