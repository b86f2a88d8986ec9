# Adimpa: bio-impedance excitation current source for SKY130.
# The interface is these targets; every generated file goes under build/.
#   make            characterise the chosen rival (short form) and print its table
#   make test       what CI runs (.ci/run): unit tests, stimuli, layout DRC/LVS and query,
#                   every bench's short form on all rivals, Monte Carlo, the checker, the
#                   post-layout table, the hand-over checks and the planted faults
#   make setup      install/check the tools and the kit
#   make kit        measure the kit's parameters (build/kit/kit.tcl)
#   make params     rerun the hand analysis: netlist/schematic/params.spice + the table
#   make hand       print the hand analysis's predicted table for every rival
#   make stimuli    regenerate tests/cases (waveform stimuli) and check them against the series
#   make sim        short form of every bench on every rival (build/results)
#   make check      hold the results against spec/spec.tcl and the list of figures not yet
#                   met (spec/unmet.tcl); writes reports/rivals.md
#   make corners    every bench over all corners, supplies and temperatures (full form,
#                   build/corners; CORNER_CELLS=adimpa_b for one rival) and reports/corners.md
#   make mc         Monte Carlo with more runs (MC_RUNS, default 200)
#   make bias       the bias rivals' comparison (reports/biases.md)
#   make layout drc lvs pex    layout flow (layout/Makefile.inc); make signoff runs them all
#   make handover   symbol, LEF, Verilog-A model, datasheet, comparison report (handover/*/)
#   make faults     planted faults: each must be caught by the checker, DRC, LVS or the layout query
SHELL := /bin/bash
# a bench or checker that fails inside a pipe (| grep) must fail the target
.SHELLFLAGS := -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
# one thread per ngspice run (the .spiceinit says so too): the benches share the cores
export OMP_NUM_THREADS := 1
# every ngspice, Magic, netgen, KLayout, xschem and OpenVAF run goes through the timing shim
# (scripts/timed/_timed): in make test it records its wall time and the deck or cell it ran
# (RUNS_FILE, build/times/<stage>.tsv, set by scripts/stages.sh; verify/times.tcl reads them)
export ADIMPA_ROOT := $(CURDIR)
export PATH := $(CURDIR)/scripts/timed:$(PATH)
JOBS ?= $(shell nproc)
export JOBS
# at most JOBS tool runs at once, over every process of the run (the timing shim's slots)
export ADIMPA_SLOTS := $(JOBS)
export ADIMPA_SLOT_DIR := $(CURDIR)/build/slots
TCLSH := tclsh
RIVALS := adimpa_a adimpa_b adimpa_c
CHOSEN := $(shell sed -n 's/^set chosen //p' handover/chosen.tcl)
# Monte Carlo run counts: spec/spec.tcl (the short run of requirement 4, and the long one)
MC_RUNS ?= $(shell echo 'source spec/spec.tcl; puts $$spec::mc_runs_long' | tclsh)
MC_RUNS_CI ?= $(shell echo 'source spec/spec.tcl; puts $$spec::mc_runs_short' | tclsh)
# every layout cell: the bias rivals, the logic, the rivals laid out so far, the handed-over top
LAYOUT_CELLS := bias_vi bias_vin bias_beta adimpa_logic adimpa_a adimpa_b adimpa_c adimpa_top
BENCHES := dc rout zout compliance supply noise edge electrode fft startup psrr tissue

.PHONY: check-layout area report-m1 faults query
.PHONY: all setup kit params params-check hand stimuli sim check corners mc mc-short bias h3-study test test-stages test-summary unit signoff clean
all: setup kit params-check sim-chosen area check-chosen

setup:
	@scripts/setup.sh

kit: build/kit/kit.tcl
build/kit/kit.tcl: analysis/kit_measure.tcl lib/ngspice.tcl | setup
	@KIT_JOBS=$(JOBS) $(TCLSH) analysis/kit_measure.tcl $@

# the hand analysis writes the one parameter file; params-check proves the committed one is current
params: build/kit/kit.tcl
	@mkdir -p build/hand
	@$(TCLSH) analysis/hand.tcl -kit build/kit/kit.tcl -params netlist/schematic/params.spice -table build/hand/table.txt
params-check: build/kit/kit.tcl
	@mkdir -p build/hand
	@$(TCLSH) analysis/hand.tcl -kit build/kit/kit.tcl -params build/hand/params.spice -table build/hand/table.txt >/dev/null
	@diff -u netlist/schematic/params.spice build/hand/params.spice >/dev/null || \
	    { diff -u netlist/schematic/params.spice build/hand/params.spice; \
	      echo "netlist/schematic/params.spice is not what analysis/hand.tcl gives: run 'make params' and commit it"; exit 1; }
	@echo "params: netlist/schematic/params.spice matches the hand analysis"
hand: build/kit/kit.tcl
	@$(TCLSH) analysis/hand.tcl -kit build/kit/kit.tcl -params build/hand/params.spice

stimuli:
	@$(TCLSH) stimuli/gen_cases.tcl tests/cases
	@$(TCLSH) stimuli/check_ideal.tcl

# short form of every bench, all rivals
# CI budget: the chosen rival at typical and the extreme corners (short form), the other
# rivals at typical only (SIM_OTHERS_MODE=short for all at the corners; make corners: all)
# The benches run side by side (make -j, each bench's output printed when it ends): the
# timing shim's slots (ADIMPA_SLOTS, above) hold the tool runs at once to JOBS, so a bench
# whose last decks run alone leaves its cores to the others. Longest first (make test's
# table of the slowest runs).
SIM_OTHERS_MODE ?= typ
SIM_ORDER := edge electrode fft startup zout dc noise rout tissue compliance psrr supply
ifneq ($(sort $(SIM_ORDER)),$(sort $(BENCHES)))
$(error Makefile: SIM_ORDER ($(SIM_ORDER)) must name every bench of BENCHES ($(BENCHES)))
endif
OTHERS := $(filter-out $(CHOSEN),$(RIVALS))
# (sim-chosen-<bench> and sim-others-<bench> are pattern rules, so not .PHONY, which make
# would not match; no file has their names, so they always run)
sim: build/kit/kit.tcl
	@$(MAKE) --no-print-directory -j -O $(SIM_ORDER:%=sim-chosen-%) mc-short $(SIM_ORDER:%=sim-others-%)
sim-chosen: build/kit/kit.tcl
	@$(MAKE) --no-print-directory -j -O $(SIM_ORDER:%=sim-chosen-%) mc-short
sim-chosen-%: build/kit/kit.tcl
	@echo "== bench $* (short form, $(CHOSEN))"
	@$(TCLSH) bench/$*.tcl -cells "$(CHOSEN)" -mode short -jobs $(JOBS) | grep -v ' done ('
sim-others-%: build/kit/kit.tcl
	@echo "== bench $* ($(SIM_OTHERS_MODE) form, $(OTHERS))"
	@$(TCLSH) bench/$*.tcl -cells "$(OTHERS)" -mode $(SIM_OTHERS_MODE) -jobs $(JOBS) | grep -v ' done ('
# CI: the short Monte Carlo on the chosen rival (about 7 min per rival on 2 cores);
# make mc-short MC_CELLS="$(RIVALS)" for all, make mc for the long run
MC_CELLS ?= $(CHOSEN)
mc-short: build/kit/kit.tcl
	@$(TCLSH) bench/mc.tcl -cells "$(MC_CELLS)" -runs $(MC_RUNS_CI) -jobs $(JOBS) | grep -v ' done ('
mc: build/kit/kit.tcl
	@$(TCLSH) bench/mc.tcl -cells "$(RIVALS)" -runs $(MC_RUNS) -sums all -jobs $(JOBS) | grep -v ' done ('
# the full sweep writes to its own folder (build/corners), so it never overwrites the short
# form's results; reports/corners.md (the worst condition of every row of the chosen rival)
# is what the short form's condition set (spec/spec.tcl, set short) is chosen from
CORNER_CELLS ?= $(RIVALS)
corners: build/kit/kit.tcl
	@for b in $(BENCHES); do echo "== bench $$b (full form, $(CORNER_CELLS))"; \
	    $(TCLSH) bench/$$b.tcl -cells "$(CORNER_CELLS)" -mode full -jobs $(JOBS) -out $(abspath build/corners) | grep -v ' done (' || exit 1; done
	@$(TCLSH) verify/check.tcl -results build/corners/results -cells "$(CORNER_CELLS)" -report build/corners/rivals.md \
	    -title "Rival comparison, full corner sweep" -gate 0
	@$(TCLSH) verify/corners_report.tcl -results build/corners/results -cell $(CHOSEN) -report reports/corners.md
# design study of rival B's 3rd harmonic (what-if variants; not a CI stage): make pex-adimpa_b first
h3-study: build/kit/kit.tcl build/layout/adimpa_b.gds
	@$(MAKE) --no-print-directory pex-adimpa_b
	@$(TCLSH) bench/h3_study.tcl -jobs $(JOBS)
bias: build/kit/kit.tcl
	@$(TCLSH) bench/bias.tcl -jobs $(JOBS) | grep -v ' done ('

# area row: from the layout's bounding box
area: layout
	@$(TCLSH) bench/area.tcl -cells "$(RIVALS)"

check:
	@$(TCLSH) verify/check.tcl -scope schematic
check-layout: area
	@$(TCLSH) verify/check.tcl -scope layout -report build/rivals_layout.md -title "Rival comparison, layout rows gated"
check-chosen:
	@$(TCLSH) verify/check.tcl -cells "$(CHOSEN)" -report build/chosen.md -title "Chosen rival $(CHOSEN)" -scope schematic

report-m1: build/kit/kit.tcl
	@$(TCLSH) analysis/milestone1.tcl -kit build/kit/kit.tcl

unit:
	@$(TCLSH) tests/all.tcl

# stage by stage, each timed (scripts/stages.sh prints the table at the end); each stage
# records its checks in its own ledger, build/checks/<stage>.tsv (verify/ledger.tcl).
# The check stage gates the layout rows too (area: make check-layout).
TEST_STAGES := setup kit params-check unit stimuli layout-check query sim area check-layout pex-test handover-check faults
# the stages whose checks record themselves; each must record at least one (the others
# record their exit status only)
CHECKED_STAGES := unit layout-check query check-layout pex-test handover-check faults times list
# test-summary: the list of what is not yet met or built, judged against the run's checks
# (ledger 'list'), then the count of every check: the last line is "N passed, M failed".
# EXTRA_STAGES: ledgers written after make test (.ci/run adds 'ci', its wall time).
EXTRA_STAGES ?=
CHECKS_DIR := build/checks
export CHECKS_DIR
# the tool runs' wall times, per stage (scripts/timed/_timed, verify/times.tcl)
RUNS_DIR := build/times
export RUNS_DIR
test:
	@rm -rf $(CHECKS_DIR) $(RUNS_DIR); scripts/stages.sh $(TEST_STAGES); rc=$$?; \
	    $(MAKE) --no-print-directory test-summary || rc=1; exit $$rc
test-stages:
	@rm -rf $(CHECKS_DIR) $(RUNS_DIR); scripts/stages.sh $(TEST_STAGES)
# where the time went (ledger 'times': the tool runs were timed), the list, the count
test-summary:
	@mkdir -p $(CHECKS_DIR); rm -f $(CHECKS_DIR)/list.tsv $(CHECKS_DIR)/times.tsv; \
	    echo; CHECKS_FILE=$(CHECKS_DIR)/times.tsv $(TCLSH) verify/times.tcl print $(RUNS_DIR); t=$$?; \
	    CHECKS_FILE=$(CHECKS_DIR)/times.tsv $(TCLSH) verify/ledger.tcl record stage times $$([ $$t -eq 0 ] && echo pass || echo fail) "exit $$t"; \
	    CHECKS_FILE=$(CHECKS_DIR)/list.tsv $(TCLSH) verify/unmet.tcl print -ledger $(CHECKS_DIR); rc=$$?; \
	    CHECKS_FILE=$(CHECKS_DIR)/list.tsv $(TCLSH) verify/ledger.tcl record stage list $$([ $$rc -eq 0 ] && echo pass || echo fail) "exit $$rc"; \
	    $(TCLSH) verify/ledger.tcl tally $(CHECKS_DIR) -stages "$(TEST_STAGES) times list $(EXTRA_STAGES)" -checked "$(CHECKED_STAGES)"

# every rival: DRC (Magic, KLayout), LVS, extraction with the operating-point smoke test, the query
signoff: layout-check pex query
query: $(RIVALS:%=query-%)

clean:
	rm -rf build

include layout/Makefile.inc
# hand-over views of the chosen block (symbol, LEF, model, datasheet): each part's
# handover/<part>/<part>.mk adds its targets to 'handover' and 'handover-check-parts';
# handover-check makes the parts side by side (make -j, each part's output printed when it
# ends; the timing shim's slots hold the tool runs at once to JOBS). The model's planted
# faults come after its check (model.mk: they reuse its reference runs' folder).
.PHONY: handover handover-check handover-check-parts
handover:
handover-check:
	@$(MAKE) --no-print-directory -k -j -O handover-check-parts
handover-check-parts:
include $(sort $(wildcard handover/*/*.mk))
include verify/faults.mk
include verify/pex.mk

# planted faults: the checker (spec faults on the schematic), DRC, LVS and the layout
# query (layout faults on adimpa_b), the small DRC/LVS demo on bias_vi; each must be caught
# (three targets, so that make -k, as make test runs each stage, runs all three when one fails)
.PHONY: faults-spec faults-bias_vi
# (side by side: make -j, each in its own folders; the timing shim's slots hold the tool
# runs at once to JOBS)
faults:
	@$(MAKE) --no-print-directory -k -j -O faults-spec faults-layout faults-bias_vi FAULTS_JOBS=$(JOBS)
faults-spec: build/kit/kit.tcl
	@$(TCLSH) verify/spec_faults.tcl -jobs $(JOBS) | grep -v ' done (\|conditions$$\|^  \|summary$$'
faults-bias_vi: build/layout/bias_vi.gds
	@verify/faults.sh bias_vi
