# handover/symbol/symbol.mk -- the xschem symbol of the handed-over top cell (included by the Makefile)
#   symbol-check    netlist handover/symbol/adimpa_top_tb.sch with the kit's xschemrc, simulate
#                   it, and hold the symbol against .subckt adimpa_top (check_symbol.tcl)
#   symbol-faults   planted faults (swapped pins, a missing pin, ...) must each make it fail
# The symbol and its test schematic are sources (handover/symbol/*.sym, *.sch); runs go
# under build/handover/symbol*.
.PHONY: symbol-check symbol-faults
handover: symbol-check
handover-check-parts: symbol-check symbol-faults

symbol-check:
	@$(TCLSH) handover/symbol/check_symbol.tcl -cell adimpa_top -out build/handover/symbol

symbol-faults:
	@$(TCLSH) handover/symbol/symbol_faults.tcl -out build/handover/symbol_faults
