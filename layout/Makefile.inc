# layout/Makefile.inc -- layout, DRC and LVS targets; include from the top Makefile:
#     include layout/Makefile.inc
# Targets (every output under build/):
#   layout            build/layout/<cell>.mag (+ subcells) and <cell>.gds for LAYOUT_CELLS
#   drc               Magic drc(full) + KLayout sky130A_mr (feol, beol, offgrid) per cell
#   lvs               Magic extraction (ext2spice lvs) + netgen against the schematic
#   layout-<cell> drc-<cell> lvs-<cell>    one cell
#   layout-check      layout + drc + lvs of every cell, for CI; records each cell's three
#                     verdicts (build/drc/<cell>.magic.verdict, .klayout.verdict,
#                     build/lvs/<cell>.lvs.verdict) in the run's ledger (verify/ledger.tcl)
#   layout-faults     verify/faults.sh bias_vi: DRC and LVS must catch planted faults
#   layout-test       tclsh tests/layout_lib.test (no Magic)
#   layout-clean      remove build/layout build/drc build/lvs build/fault
# Cells are independent: layout-check runs them side by side (make -j; the timing shim's
# slots hold the Magic, KLayout and netgen runs at once to JOBS).
# DRC_THREADS threads per KLayout run (default 1: make -j already fills the cores).
# Stamp files (<cell>.drc.ok, <cell>.lvs.ok) are written only when a check passes. Verdict
# files (first word pass or fail, then the detail) are written by the rule that decides,
# before the stamp, whether it passes or not: an extraction that fails is an LVS fail.
LAYOUT_CELLS ?= bias_vi bias_vin bias_beta adimpa_logic adimpa_a adimpa_b adimpa_c adimpa_top
PDK_ROOT ?= /opt/pdk
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH = magic -dnull -noconsole -rcfile $(MAGIC_RC)
DRC_THREADS ?= 1
LAYOUT_LIB := $(wildcard layout/lib/*.tcl)
TCLSH ?= tclsh
SCHEM_COMMON := netlist/schematic/params.spice

.PHONY: layout drc lvs layout-check layout-clean
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
drc: $(LAYOUT_CELLS:%=build/drc/%.drc.ok)
lvs: $(LAYOUT_CELLS:%=build/lvs/%.lvs.ok)
# layout-check (CI): DRC and LVS of every cell, then one ledger record (verify/ledger.tcl)
# per cell and check from the verdict file the check's rule left: <cell> magic drc,
# <cell> klayout drc, <cell> lvs (a missing verdict file is a fail: the check did not run).
# A verdict is kept only with an up-to-date stamp (a pass; the rule is not rerun, so a
# rerun still counts it); every other one is deleted first, so a check that cannot run
# now (its layout failed) leaves no stale verdict. Every cell is checked (make -k) even
# when one fails; the exit code is make's.
layout-check:
	@for c in $(LAYOUT_CELLS); do \
	    { $(MAKE) -q --no-print-directory build/drc/$$c.drc.ok && \
	      [ -f build/drc/$$c.magic.verdict ] && [ -f build/drc/$$c.klayout.verdict ]; } || \
	        rm -f build/drc/$$c.drc.ok build/drc/$$c.magic.verdict build/drc/$$c.klayout.verdict; \
	    { $(MAKE) -q --no-print-directory build/lvs/$$c.lvs.ok && [ -f build/lvs/$$c.lvs.verdict ]; } || \
	        rm -f build/lvs/$$c.lvs.ok build/lvs/$$c.lvs.verdict; \
	done
	@$(MAKE) --no-print-directory -k -j -O drc lvs; rc=$$?; \
	    for c in $(LAYOUT_CELLS); do \
	        $(TCLSH) verify/ledger.tcl verdict-file drc "$$c magic drc" build/drc/$$c.magic.verdict >/dev/null || rc=1; \
	        $(TCLSH) verify/ledger.tcl verdict-file drc "$$c klayout drc" build/drc/$$c.klayout.verdict >/dev/null || rc=1; \
	        $(TCLSH) verify/ledger.tcl verdict-file lvs "$$c lvs" build/lvs/$$c.lvs.verdict >/dev/null || rc=1; \
	    done; exit $$rc

$(foreach c,$(LAYOUT_CELLS),$(eval .PHONY: layout-$(c) drc-$(c) lvs-$(c)))
$(foreach c,$(LAYOUT_CELLS),$(eval layout-$(c): build/layout/$(c).gds))
$(foreach c,$(LAYOUT_CELLS),$(eval drc-$(c): build/drc/$(c).drc.ok))
$(foreach c,$(LAYOUT_CELLS),$(eval lvs-$(c): build/lvs/$(c).lvs.ok))

# layout: the cell script writes <cell>.mag, its subcells and <cell>.gds
build/layout/%.gds build/layout/%.mag: layout/cells/%.tcl $(LAYOUT_LIB) netlist/schematic/%.spice $(SCHEM_COMMON)
	@mkdir -p build/layout
	@$(MAGIC_BATCH) $< </dev/null >build/layout/$*.log 2>&1 || \
	    { grep -A8 ERROR build/layout/$*.log; echo "layout $*: FAILED (log build/layout/$*.log)"; exit 1; }
	@grep '^LAYOUT' build/layout/$*.log

# rivals instantiate bias_vin and adimpa_logic (layout/lib/bridge.tcl reads their .info)
build/layout/adimpa_a.gds build/layout/adimpa_a.mag build/layout/adimpa_c.gds build/layout/adimpa_c.mag \
build/layout/adimpa_b.gds build/layout/adimpa_b.mag: build/layout/bias_vin.gds build/layout/adimpa_logic.gds

# DRC: both checkers; the stamp only if both pass. Each checker's verdict (its exit code,
# with the PASS line it prints) goes to build/drc/<cell>.magic.verdict / .klayout.verdict:
#   pass <n> errors (...)  |  fail <n> errors: <first rule> (...)  |  fail ? errors: <why>
build/drc/%.drc.ok: build/layout/%.gds verify/drc_magic.tcl verify/drc_klayout.sh
	@mkdir -p build/drc
	@rm -f $@ build/drc/$*.magic.verdict build/drc/$*.klayout.verdict
	@CELL=$* $(MAGIC_BATCH) verify/drc_magic.tcl </dev/null >build/drc/$*.magic.log 2>&1; \
	    m=$$?; grep -A12 'DRC CIF' build/drc/$*.magic.log | grep -v 'DRC CIF\|No errors' ; \
	    ml=$$(grep -m1 '^DRC-MAGIC $* ' build/drc/$*.magic.log); \
	    n=$$(echo "$$ml" | sed -n 's/^DRC-MAGIC [^ ]* [A-Z]* errors \([0-9]*\) .*/\1/p'); \
	    first=$$(sed -n '2s/^\([0-9]* x .*\)$$/\1/p' build/drc/$*.magic.txt 2>/dev/null); \
	    if [ $$m -eq 0 ] && echo "$$ml" | grep -q '^DRC-MAGIC $* PASS errors 0 '; then \
	        echo "pass 0 errors (Magic drc(full), report build/drc/$*.magic.txt)"; \
	    elif [ -n "$$n" ]; then echo "fail $$n errors: $${first:-?} (Magic exit $$m, report build/drc/$*.magic.txt)"; \
	    else echo "fail ? errors: Magic exit $$m, no DRC-MAGIC line ($$(grep -m1 'ERROR' build/drc/$*.magic.log | cut -c1-120); log build/drc/$*.magic.log)"; \
	    fi >build/drc/$*.magic.verdict; \
	    DRC_THREADS=$(DRC_THREADS) verify/drc_klayout.sh $* | tee build/drc/$*.klayout.out; k=$${PIPESTATUS[0]}; \
	    kl=$$(grep -m1 '^DRC-KLAYOUT $* ' build/drc/$*.klayout.out); \
	    n=$$(echo "$$kl" | sed -n 's/^DRC-KLAYOUT [^ ]* [A-Z]* errors \([0-9]*\) .*/\1/p'); \
	    rules=$$(grep '^  ' build/drc/$*.klayout.out | head -3 | tr -s ' ' | paste -sd ',' -); \
	    if [ $$k -eq 0 ] && echo "$$kl" | grep -q '^DRC-KLAYOUT $* PASS errors 0 '; then \
	        echo "pass 0 errors (KLayout sky130A_mr feol beol offgrid, report build/drc/$*.klayout.lyrdb)"; \
	    elif [ -n "$$n" ]; then echo "fail $$n errors:$${rules:- ?} (KLayout exit $$k, report build/drc/$*.klayout.lyrdb)"; \
	    else echo "fail ? errors: drc_klayout.sh exit $$k: $${kl:-no DRC-KLAYOUT line} (log build/drc/$*.klayout.log)"; \
	    fi >build/drc/$*.klayout.verdict; \
	    [ "$$(cut -d' ' -f1 build/drc/$*.magic.verdict)" = pass ] && \
	    [ "$$(cut -d' ' -f1 build/drc/$*.klayout.verdict)" = pass ] && touch $@

# LVS: extract, then netgen against the schematic subckt. The verdict (an extraction that
# fails or prints no EXTRACT line: fail; else verify/lvs.sh's exit code) goes to
# build/lvs/<cell>.lvs.verdict before the stamp.
build/lvs/%.lvs.ok: build/layout/%.gds verify/extract.tcl verify/lvs.sh verify/lvs_ref.tcl netlist/schematic/%.spice $(SCHEM_COMMON)
	@mkdir -p build/lvs
	@rm -f $@ build/lvs/$*.lvs.verdict
	@CELL=$* $(MAGIC_BATCH) verify/extract.tcl </dev/null >build/lvs/$*.extract.log 2>&1 || \
	    { tail -5 build/lvs/$*.extract.log; echo "extract $*: FAILED"; \
	      echo "fail extraction failed (Magic, log build/lvs/$*.extract.log)" >build/lvs/$*.lvs.verdict; exit 1; }
	@grep '^EXTRACT' build/lvs/$*.extract.log || \
	    { echo "fail extraction printed no EXTRACT line (log build/lvs/$*.extract.log)" >build/lvs/$*.lvs.verdict; exit 1; }
	@verify/lvs.sh $* | tee build/lvs/$*.lvs.out; r=$${PIPESTATUS[0]}; \
	    l=$$(grep -m1 '^LVS $* ' build/lvs/$*.lvs.out); \
	    if [ $$r -eq 0 ] && echo "$$l" | grep -q '^LVS $* PASS '; then \
	        echo "pass $${l#LVS $* PASS }"; \
	    else echo "fail lvs.sh exit $$r: $${l:-no LVS line}; $$(grep -m1 'Final result' build/lvs/$*.lvs.out | tr -s ' ')$$(grep -q 'Property errors' build/lvs/$*.lvs.out && echo '; property errors')"; \
	    fi | tr -s ' ' >build/lvs/$*.lvs.verdict; \
	    [ "$$(cut -d' ' -f1 build/lvs/$*.lvs.verdict)" = pass ] && touch $@

layout-clean:
	rm -rf build/layout build/drc build/lvs build/fault

# The checkers must catch planted faults (a met1 spacing cut; a W changed): CI smoke test.
.PHONY: layout-faults layout-test
layout-faults: build/layout/bias_vi.gds
	verify/faults.sh bias_vi

# pure-Tcl unit tests of layout/lib (netlist reading, finger nets, track packing)
layout-test:
	tclsh tests/layout_lib.test

# the handed-over top cell: one instance of the chosen rival
build/layout/adimpa_top.gds build/layout/adimpa_top.mag: build/layout/adimpa_b.gds
build/lvs/adimpa_top.lvs.ok: netlist/schematic/adimpa_b.spice

# parasitic netlists (build/pex/<cell>.spice C, <cell>.rc.spice R+C) and the structural
# query (guard rings closed round bridge and bias, dummies at the array ends)
.PHONY: query-faults   # pex-<cell>, query-<cell>: pattern rules (no file of that name), always run
# Extraction: a file rule, so that one run of make extracts a cell once, and a cell whose
# layout has not changed is not extracted again (the hand-over checks and the post-layout
# benches read the same netlists). The verdict (pass when Magic exits 0, prints its PEX line
# and wrote the C netlist, and the R+C one unless PEX_RC=0, afresh) goes to
# build/pex/<cell>.pex.verdict before the stamp, as the DRC and LVS rules do; make pex records
# it in the run's ledger as "<cell> pex extraction" (verify/pex.mk). pex-<cell> is the stamp.
build/pex/%.pex.ok: build/layout/%.gds verify/pex.tcl
	@mkdir -p build/pex
	@rm -f $@ build/pex/$*.pex.verdict build/pex/$*.spice build/pex/$*.rc.spice
	@CELL=$* $(MAGIC_BATCH) verify/pex.tcl </dev/null >build/pex/$*.log 2>&1; m=$$?; \
	    l=$$(grep -m1 '^PEX $* ' build/pex/$*.log); e=$$(grep -m1 '^PEX ERROR' build/pex/$*.log); miss=; \
	    for f in build/pex/$*.spice $$([ "$${PEX_RC:-1}" = 0 ] || echo build/pex/$*.rc.spice); do \
	        [ -s $$f ] || miss="$$miss $$f"; done; \
	    if [ $$m -eq 0 ] && [ -n "$$l" ] && [ -z "$$miss" ]; then \
	        echo "pass $$(echo "$$l" | sed 's/^PEX [^ ]* //')" >build/pex/$*.pex.verdict; \
	    else tail -5 build/pex/$*.log; \
	        echo "fail Magic exit $$m$${miss:+, not written:$$miss}; $${l:-no PEX line}$${e:+; $$e} (log build/pex/$*.log)" \
	            | tr -s ' ' >build/pex/$*.pex.verdict; fi
	@grep '^PEX' build/pex/$*.log
	@[ "$$(cut -d' ' -f1 build/pex/$*.pex.verdict)" = pass ] && touch $@
pex-%: build/pex/%.pex.ok ;
# the stamp is reached through the pattern rule pex-%, so make would count it intermediate and
# delete it after each run: the next make (pex-nets, the model, out-caps) then extracted the
# cell again, once while other benches read its netlist. Kept.
.PRECIOUS: build/pex/%.pex.ok
# every rival: the ringed regions <cell>__bridge and <cell>__bias (layout/lib/bridge.tcl).
# The query runs in Magic (output in build/query/<cell>.magic.log) and in tclsh; it passes
# only if both runs exit 0 and Magic printed "LAYOUT-QUERY <cell> PASS" (a Magic that did
# not run is a fail). One ledger record per rival: "<cell> query".
query-%: build/layout/%.gds verify/layout_query.tcl
	@mkdir -p build/query; export QUERY_REGIONS="bridge bias"; \
	    CELL=$* $(MAGIC_BATCH) verify/layout_query.tcl </dev/null >build/query/$*.magic.log 2>&1; m=$$?; \
	    grep -E '^  FAIL|^LAYOUT-QUERY' build/query/$*.magic.log; \
	    CELL=$* tclsh verify/layout_query.tcl >build/query/$*.tclsh.log 2>&1; t=$$?; \
	    ml=$$(grep -m1 '^LAYOUT-QUERY $* ' build/query/$*.magic.log | sed 's/ time .*//'); \
	    if [ $$m -eq 0 ] && [ $$t -eq 0 ] && echo "$$ml" | grep -q '^LAYOUT-QUERY $* PASS '; then v=pass; d="$$ml"; \
	    else v=fail; [ -n "$$ml" ] || tail -n 3 build/query/$*.magic.log; \
	        f=$$(cat build/query/$*.magic.log build/query/$*.tclsh.log | grep -m1 '^  FAIL' | sed 's/^  FAIL *//'); \
	        d="Magic exit $$m, tclsh exit $$t: $${ml:-no LAYOUT-QUERY line from Magic (log build/query/$*.magic.log)}$${f:+; $$f}"; fi; \
	    $(TCLSH) verify/ledger.tcl record query "$* query" $$v "$$d" || v=fail; \
	    [ $$v = pass ]
query-faults: build/layout/adimpa_b.gds
	verify/query_faults.sh adimpa_b
