# handover/datasheet/datasheet.mk -- datasheet, plots, CACE export and comparison report
# of the handed-over block (included by the Makefile).
#   datasheet          docs/datasheet.md, docs/ds_*.png, docs/adimpa_top.yaml, reports/comparison.md
#                      (runs 'make sim-chosen' first if the chosen rival has no results)
#   datasheet-plots    only the plots (gnuplot, KLayout)
#   comparison         only reports/comparison.md (rivals, biases, the thesis's Tables 4.1-4.5)
#   comparison-results the benches on the other rivals and the bias rivals, where missing
#   datasheet-pex      the benches on the extracted (C) netlist of the chosen rival: make pex-sim
#   datasheet-check    the committed datasheet and YAML hold every spec row, pin and command;
#                      then the planted faults (datasheet-faults) must each be caught
DS_CELL := $(CHOSEN)
DS_DIR := build/datasheet
DS_MD := docs/datasheet.md
DS_YAML := docs/adimpa_top.yaml
DS_TCL := handover/datasheet

.PHONY: datasheet datasheet-plots datasheet-tools datasheet-results comparison comparison-results \
        datasheet-pex datasheet-check datasheet-faults
handover: datasheet
handover-check-parts: datasheet-check

datasheet: datasheet-results datasheet-plots comparison
	@$(TCLSH) $(DS_TCL)/datasheet.tcl -cell $(DS_CELL) -md $(DS_MD) -yaml $(DS_YAML)
	@$(TCLSH) $(DS_TCL)/check_datasheet.tcl -md $(DS_MD) -yaml $(DS_YAML)

# gnuplot from Debian, only if absent
datasheet-tools:
	@command -v gnuplot >/dev/null || { echo "datasheet: installing gnuplot-nox (Debian)"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot missing and could not be installed (apt-get install gnuplot-nox)"; exit 1; }

# results of the chosen rival: every bench and Monte Carlo, then the area of its layout
datasheet-results: build/kit/kit.tcl build/layout/$(DS_CELL).gds
	@missing=; for b in $(BENCHES) mc; do test -f build/results/$(DS_CELL)/$$b.tsv || missing="$$missing $$b"; done; \
	    if [ -n "$$missing" ]; then echo "datasheet: $(DS_CELL) has no results for$$missing: make sim-chosen"; \
	    $(MAKE) --no-print-directory sim-chosen JOBS=$(JOBS) || exit 1; fi
	@$(TCLSH) bench/area.tcl -cells "$(DS_CELL)" | grep -v '^$$'

datasheet-plots: datasheet-tools datasheet-results build/layout/adimpa_top.gds
	@$(TCLSH) $(DS_TCL)/plots.tcl -cell $(DS_CELL)

comparison: datasheet-results comparison-results
	@$(TCLSH) $(DS_TCL)/comparison.tcl -jobs $(JOBS)

# the other rivals' benches and the bias bench, only where their results are missing
comparison-results: build/kit/kit.tcl
	@for c in $(filter-out $(DS_CELL),$(RIVALS)); do for b in $(BENCHES) mc; do \
	    test -f build/results/$$c/$$b.tsv && continue; echo "comparison: $$c has no $$b results: running it"; \
	    if [ $$b = mc ]; then $(TCLSH) bench/mc.tcl -cells $$c -runs $(MC_RUNS_CI) -jobs $(JOBS) | grep -v ' done (' || exit 1; \
	    else $(TCLSH) bench/$$b.tcl -cells $$c -mode short -jobs $(JOBS) | grep -v ' done (' || exit 1; fi; done; done
	@test -f build/results/bias_vin/bias.tsv || { echo "comparison: no bias results: make bias"; $(MAKE) --no-print-directory bias; }
	@for c in $(RIVALS); do test -f build/layout/$$c.info && $(TCLSH) bench/area.tcl -cells $$c >/dev/null; done; true

# the benches on the extracted netlist: the post-layout run of verify/pex.mk (one run, one place)
datasheet-pex:
	@$(MAKE) --no-print-directory pex-sim PEX_CELLS=$(DS_CELL)

datasheet-check:
	@$(TCLSH) $(DS_TCL)/check_datasheet.tcl -md $(DS_MD) -yaml $(DS_YAML)
	@$(MAKE) --no-print-directory datasheet-faults

datasheet-faults:
	@$(TCLSH) $(DS_TCL)/faults.tcl -md $(DS_MD) -yaml $(DS_YAML) | grep -v ': caught'
