# Stoicell: radiation-hardened flip-flop standard cells for SKY130 (sky130_fd_sc_hd row).
#   make        build every cell from source and write reports/cells.md
#   make test   the full check: rebuild every cell, DRC (Magic + KLayout), LVS, extracted R+C
#               simulation against the Verilog model at tt and ss, abutment array, damaged copies,
#               the views, every Liberty entry re-simulated, the reports' figures, the checker's cases
SHELL  := /bin/bash
PY     ?= python3
FLOW   := $(PY) scripts/flow.py
CELLS  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl)))))
JOBS   ?= $(shell nproc 2>/dev/null || echo 2)
SRC_COMMON := tcl/stoicell.tcl scripts/build_cell.tcl
COMPARE_CORNERS ?= tt,ss,ff
export JOBS
# make test runs JOBS stages side by side, each with SUBJOBS processes of its own (JOBS x JOBS on 2
# cores, 4 to 6 simulations time-sliced on 2 cores, took 1.5 x the CPU time per run: tmrff_1's
# check_arc run at tt 137 s of CPU instead of 79-90 s)
SUBJOBS := $(shell echo $$(( ($(JOBS) + 1) / 2 )))

.PHONY: all cells report test checks array damaged refs clean check-env list help seu lib views timing sensitivity keeper block xor
.DELETE_ON_ERROR:

all: report

help:
	@sed -n '1,/^SHELL/p' Makefile | grep '^#'

list:
	@echo $(CELLS)

check-env:
	@$(FLOW) check-env

# ---- main job
define CELLRULE
build/cells/$(1)/built.ok: cells/$(1)/$(1).tcl $(SRC_COMMON) | check-env
	@$$(FLOW) build $(1) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELLRULE,$(c))))

cells: $(foreach c,$(CELLS),build/cells/$(c)/built.ok)

report: cells
	@$(FLOW) report

# ---- full check (every cell rebuilt from source)
build/test/%.ok: | check-env
	@mkdir -p build/test
	@$(FLOW) build $*
	@$(FLOW) drc $*
	@$(FLOW) lvs $*
	@$(FLOW) sim $* tt
	@$(FLOW) sim $* ss
	@touch $@

build/test/array.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(FLOW) array && touch $@

build/test/damaged.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(FLOW) damaged && touch $@

# acceptance strikes at tt: our rules and the checker's (../shared/cases, tests/cases/shared_cases.txt)
build/test/seu.ok: build/test/damaged.ok
	@f=$$($(PY) scripts/cases.py files seu) && \
	$(PY) seu/campaign.py accept tt tests/cases/seu_acceptance.txt $$f && touch $@

# known limits (README): stimuli on which the sim check must report exactly the stated problems
build/test/limits.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(PY) scripts/cases.py check
	@$(FLOW) limits && touch $@

# the checker's cases that need the finished checks: every cell everywhere, damaged Liberty copies
# (caught by any Liberty check; `libdamage-indep`: by the independent re-simulation), edited reports
build/test/cases.ok: build/test/char.ok build/test/block.ok build/test/limits.ok build/test/seu.ok build/test/reports.ok
	@$(PY) scripts/cases.py check
	@$(PY) scripts/cases.py cells
	@f=$$($(PY) scripts/cases.py files libdamage) && { [ -z "$$f" ] || $(PY) char/damaged.py $$f; }
	@f=$$($(PY) scripts/cases.py files libdamage-indep) && { [ -z "$$f" ] || $(PY) char/damaged.py --only arc $$f; }
	@for f in $$($(PY) scripts/cases.py files reports); do $(PY) scripts/reports.py case $$f || exit 1; done
	@touch $@

# the figures of the reports and the README's results (scripts/reports.py): README blocks equal the
# reports, upset reports consistent, seu_tt.md against the acceptance strikes; every upset report
# (tt, ss, ff) against strikes that bracket every critical charge and against the campaign's strikes
# re-run, each cell alone (seu/verify.py: those listed as failing); Eq. 5 slopes against their samples and the sweeps'
# end samples against an independent bench (char/sensitivity.py --check)
build/test/seuverify_%.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(PY) seu/verify.py qcrit $*
	@$(PY) seu/verify.py strikes $* && touch $@

build/test/sensends.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(PY) char/sensitivity.py --check && touch $@

build/test/reports.ok: build/test/seu.ok build/test/seuverify_tt.ok build/test/seuverify_ss.ok build/test/seuverify_ff.ok build/test/sensends.ok
	@$(PY) scripts/reports.py check && touch $@

# HRLPFF keeper: Q held 1 ms by the keeper with CE6's inputs forced apart; the no_keeper copies fail
build/test/keeper.ok: build/test/damaged.ok
	@$(PY) seu/keeper.py tt && touch $@

# committed LEF equals the one regenerated from the layout; every datasheet's text equals the one
# written from the committed Liberty, reports and sources; OpenROAD reaches every pin
build/test/views.ok: $(foreach c,$(CELLS),build/test/$(c).ok)
	@$(PY) char/lef.py compare
	@$(PY) char/datasheet.py --check
	@$(FLOW) pinaccess && touch $@

# characterization views, every cell of cells/ in every Liberty file: Eq. 5 routine on Table IV,
# OpenSTA reads every Liberty with no warning, specify numbers equal the tt Liberty, the Liberty
# logic equals the Verilog model (charviews.ok); every entry of every cell re-simulated at tt, ss and
# ff by a bench that shares no code with the characterization, with its gates (arc.ok:
# char/check_arc.py); the committed Liberty equal to its regenerated subset (compare.ok);
# flip-flop CLK->Q within 2 % of a bench at tt and ss, and the committed timing and sensitivity
# reports equal to that bench (timing.ok). These three work in their own build/char folders and run
# side by side; the damaged copies (char.ok) reuse those folders, so they come after.
CELLS_OK := $(foreach c,$(CELLS),build/test/$(c).ok)
build/test/charviews.ok: $(CELLS_OK)
	@$(PY) char/sensitivity.py selftest
	@$(PY) char/liberty.py sta
	@$(PY) char/specify.py --check
	@$(PY) char/libfunc.py && touch $@

build/test/arc.ok: build/test/charviews.ok
	@$(PY) char/check_arc.py && touch $@

build/test/compare.ok: build/test/charviews.ok
	@$(PY) char/liberty.py compare --corners $(COMPARE_CORNERS) --jobs $(JOBS) && touch $@

build/test/timing.ok: build/test/charviews.ok
	@$(PY) char/timing.py --check && touch $@

build/test/char.ok: build/test/arc.ok build/test/compare.ok build/test/timing.ok
	@$(PY) char/damaged.py && touch $@

# routed block (issue 6): ORFS sky130hd shift chain, counts, DRC, LVS, STA, gate-level sim; kit-copy XOR
build/test/block.ok: | check-env
	@$(PY) block/run.py all && touch $@

build/test/xor.ok: | check-env
	@$(PY) block/xor.py && touch $@

# the routed block's figures in README.md and block/README.md against the run above
build/test/blockfigs.ok: build/test/block.ok build/test/xor.ok
	@$(PY) block/figures.py && touch $@

checks: build/test/array.ok build/test/damaged.ok build/test/seu.ok build/test/keeper.ok build/test/views.ok build/test/char.ok build/test/block.ok build/test/xor.ok build/test/blockfigs.ok build/test/limits.ok build/test/reports.ok build/test/cases.ok
	@$(FLOW) report --check

test:
	@start=$$(date +%s); rm -rf build/test build/cells build/damaged build/array; \
	JOBS=$(SUBJOBS) $(MAKE) --no-print-directory -j$(JOBS) checks || { echo "make test: FAILED after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	n=$$(ls build/test/*.ok | wc -l); \
	echo "[time] make test: $$(( $$(date +%s) - start )) s"; \
	echo "$$n passed, 0 failed"

# ---- routed block (issue 6): see block/README.md
block: | check-env
	@start=$$(date +%s); $(PY) block/run.py all || { echo "make block: FAILED"; exit 1; }; \
	echo "[time] make block: $$(( $$(date +%s) - start )) s"

xor: | check-env
	@$(PY) block/xor.py

# ---- upset campaign: every storage node and node pair of every flip-flop, Qcrit by bisection,
#      one ngspice session per corner (the corners run in parallel)
seu: cells
	@start=$$(date +%s); $(PY) seu/campaign.py selftest || exit 1; \
	$(PY) seu/campaign.py full tt & p1=$$!; $(PY) seu/campaign.py full ss & p2=$$!; \
	$(PY) seu/campaign.py full ff & p3=$$!; \
	ok=1; for p in $$p1 $$p2 $$p3; do wait $$p || ok=0; done; \
	[ $$ok = 1 ] || { echo "make seu: FAILED"; exit 1; }; \
	echo "[time] make seu: $$(( $$(date +%s) - start )) s"

# ---- characterization (issue 5): Liberty per corner from our ngspice runs, views, reports
lib: cells
	$(PY) char/liberty.py gen --jobs $(JOBS) && $(PY) char/liberty.py sta && $(PY) char/specify.py

views: cells
	$(PY) char/lef.py gen && $(PY) char/datasheet.py

timing: cells
	$(PY) char/timing.py

sensitivity: cells
	$(PY) char/sensitivity.py

keeper: cells
	$(PY) seu/keeper.py tt && $(PY) seu/keeper.py ss

# ---- references: the papers, copied (never retyped)
refs:
	@test -d ../shared/references || { echo "ERROR: ../shared/references not found"; exit 1; }
	mkdir -p docs/references
	cp ../shared/references/* docs/references/

clean:
	rm -rf build
