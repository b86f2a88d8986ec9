# layout/Makefile.inc -- layout, DRC and LVS targets; include from the top Makefile:
#     include layout/Makefile.inc
# Targets (every output under build/):
#   layout            build/layout/<cell>.mag (+ subcells) and <cell>.gds for LAYOUT_CELLS
#   drc               Magic drc(full) + KLayout sky130A_mr (feol, beol, offgrid) per cell
#   lvs               Magic extraction (ext2spice lvs) + netgen against the schematic
#   layout-<cell> drc-<cell> lvs-<cell>    one cell
#   layout-check      layout + drc + lvs, for CI
#   layout-faults     verify/faults.sh bias_vi: DRC and LVS must catch planted faults
#   layout-test       tclsh tests/layout_lib.test (no Magic)
#   layout-clean      remove build/layout build/drc build/lvs build/fault
# Cells are independent: run with -j (make -j$(nproc) layout-check; CI: -j2).
# DRC_THREADS threads per KLayout run (default 1: make -j already fills the cores).
# Stamp files (<cell>.drc.ok, <cell>.lvs.ok) are written only when a check passes.
LAYOUT_CELLS ?= bias_vi bias_vin bias_beta adimpa_logic adimpa_a adimpa_b adimpa_c adimpa_top
PDK_ROOT ?= /opt/pdk
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_BATCH = magic -dnull -noconsole -rcfile $(MAGIC_RC)
DRC_THREADS ?= 1
LAYOUT_LIB := $(wildcard layout/lib/*.tcl)
SCHEM_COMMON := netlist/schematic/params.spice

.PHONY: layout drc lvs layout-check layout-clean
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
drc: $(LAYOUT_CELLS:%=build/drc/%.drc.ok)
lvs: $(LAYOUT_CELLS:%=build/lvs/%.lvs.ok)
layout-check: drc lvs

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

# DRC: both checkers; the stamp only if both pass
build/drc/%.drc.ok: build/layout/%.gds verify/drc_magic.tcl verify/drc_klayout.sh
	@mkdir -p build/drc
	@rm -f $@
	@CELL=$* $(MAGIC_BATCH) verify/drc_magic.tcl </dev/null >build/drc/$*.magic.log 2>&1; \
	    m=$$?; grep -A12 'DRC CIF' build/drc/$*.magic.log | grep -v 'DRC CIF\|No errors' ; \
	    DRC_THREADS=$(DRC_THREADS) verify/drc_klayout.sh $*; k=$$?; \
	    [ $$m -eq 0 ] && [ $$k -eq 0 ] && touch $@

# LVS: extract, then netgen against the schematic subckt
build/lvs/%.lvs.ok: build/layout/%.gds verify/extract.tcl verify/lvs.sh verify/lvs_ref.tcl netlist/schematic/%.spice $(SCHEM_COMMON)
	@mkdir -p build/lvs
	@rm -f $@
	@CELL=$* $(MAGIC_BATCH) verify/extract.tcl </dev/null >build/lvs/$*.extract.log 2>&1 || \
	    { tail -5 build/lvs/$*.extract.log; echo "extract $*: FAILED"; exit 1; }
	@grep '^EXTRACT' build/lvs/$*.extract.log
	@verify/lvs.sh $* && touch $@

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
pex-%: build/layout/%.gds verify/pex.tcl
	@mkdir -p build/pex
	@CELL=$* $(MAGIC_BATCH) verify/pex.tcl </dev/null >build/pex/$*.log 2>&1 || { tail -5 build/pex/$*.log; exit 1; }
	@grep '^PEX' build/pex/$*.log
# every rival: the ringed regions <cell>__bridge and <cell>__bias (layout/lib/bridge.tcl)
query-%: build/layout/%.gds verify/layout_query.tcl
	@export QUERY_REGIONS="bridge bias"; CELL=$* $(MAGIC_BATCH) verify/layout_query.tcl </dev/null | grep -E '^  FAIL|^LAYOUT-QUERY'; \
	    CELL=$* tclsh verify/layout_query.tcl >/dev/null
query-faults: build/layout/adimpa_b.gds
	verify/query_faults.sh adimpa_b
