# handover/lef/lef.mk -- the LEF view of the handed-over top cell (included by the Makefile)
#   lef          write build/handover/adimpa_top.lef from the layout (Magic 'lef write -hide')
#   lef-update   copy it over the committed view handover/adimpa_top.lef (then commit it)
#   lef-check    regenerate; the structural check (pins on the boundary, USE, SIZE = layout
#                bbox) on the new LEF; the committed LEF must equal the new one (so it passes too)
#   lef-faults   planted faults (pin removed, size changed, ...) must each make the checks fail
# Ledger (verify/ledger.tcl): "lef check adimpa_top" (check_lef.tcl), "lef compare adimpa_top"
# (lef_compare.tcl; no committed view: fail), "lef fault <fault>" (lef_faults.tcl); a LEF
# that cannot be written records "lef write adimpa_top" fail (the checks cannot run).
LEF_CELL := adimpa_top
LEF_BUILD := build/handover/$(LEF_CELL).lef
LEF_VIEW := handover/$(LEF_CELL).lef
LEF_INFO := build/layout/$(LEF_CELL).info
LEF_SPICE := netlist/schematic/$(LEF_CELL).spice
LEF_CHECK = $(TCLSH) handover/lef/check_lef.tcl -cell $(LEF_CELL) -info $(LEF_INFO) -spice $(LEF_SPICE)

.PHONY: lef lef-update lef-check lef-faults
lef: $(LEF_BUILD)
handover: lef
handover-check-parts: lef-check lef-faults

$(LEF_BUILD): build/layout/$(LEF_CELL).gds handover/lef/lef.tcl $(LEF_SPICE)
	@mkdir -p build/handover
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc handover/lef/lef.tcl \
	    </dev/null >build/handover/$(LEF_CELL).lef.log 2>&1 && grep -q '^LEF $(LEF_CELL) ->' build/handover/$(LEF_CELL).lef.log || \
	    { rm -f $@; grep -A6 ERROR build/handover/$(LEF_CELL).lef.log; echo "lef $(LEF_CELL): FAILED (log build/handover/$(LEF_CELL).lef.log)"; \
	      $(TCLSH) verify/ledger.tcl record handover "lef write $(LEF_CELL)" fail \
	          "Magic wrote no LEF: the LEF checks cannot run (log build/handover/$(LEF_CELL).lef.log)"; exit 1; }
	@grep '^LEF $(LEF_CELL) ->' build/handover/$(LEF_CELL).lef.log

lef-update: $(LEF_BUILD)
	@$(LEF_CHECK) -lef $(LEF_BUILD)
	@cp $(LEF_BUILD) $(LEF_VIEW)
	@echo "lef-update: $(LEF_VIEW) written from the current layout; commit it (git add $(LEF_VIEW))"

lef-check: $(LEF_BUILD)
	@$(LEF_CHECK) -lef $(LEF_BUILD)
	@test -f $(LEF_VIEW) || { echo "lef-check: no committed $(LEF_VIEW): run 'make lef-update' and commit it"; \
	    $(TCLSH) verify/ledger.tcl record handover "lef compare $(LEF_CELL)" fail "no committed $(LEF_VIEW)"; exit 1; }
	@$(TCLSH) handover/lef/lef_compare.tcl $(LEF_VIEW) $(LEF_BUILD)

lef-faults: $(LEF_BUILD)
	@$(TCLSH) handover/lef/lef_faults.tcl -lef $(LEF_BUILD) -info $(LEF_INFO) -spice $(LEF_SPICE) -out build/handover/lef_faults
