# handover/model/model.mk -- the Verilog-A behavioural model of adimpa_top (included by the Makefile)
#   model         fit the parameters from the chosen rival's extracted layout, C netlist
#                 (build/pex/$(CHOSEN).spice; handover/model/fit.tcl -from layout ->
#                 build/handover/model/params.spice) and compile handover/model/adimpa_top.va with
#                 OpenVAF (build/handover/model/adimpa_top.osdi)
#   model-check   the DC-code, edge, FFT, Rout, supply and noise benches (typical condition) on the
#                 model and on the extracted layout (build/pex/$(CHOSEN).spice); fails outside
#                 handover/model/tolerances.tcl; table in build/handover/model/compare.tsv
#   model-faults  planted faults (one weight's gain +10 %, the edge poles x3, the turn-on charge x2.5: about
#                 what the layout drew before its cascode gates rose through long PMOS) must make the
#                 comparison fail on the rows they touch
# Ledger (verify/ledger.tcl): model-check records every row of the comparison, judged row by
# row ("model check <bench>: <quantity>", compare.tcl); model-faults records each planted
# fault ("model fault <parameters>: <bench> <row>", kind fault: pass when caught as below; a
# fault that cannot be judged, e.g. its row fails without it, records fail); a model that
# cannot be built records "model build adimpa_top" / "model fit adimpa_top" fail.
MODEL_DIR := build/handover/model
MODEL_OSDI := $(MODEL_DIR)/adimpa_top.osdi
MODEL_PARAMS := $(MODEL_DIR)/params.spice
# at most 3 parallel ngspice runs (machine rule)
MODEL_JOBS := $(shell j=$(JOBS); [ $$j -gt 3 ] && j=3; echo $$j)
MODEL_BENCH_SRC := bench/lib.tcl bench/dc.tcl bench/rout.tcl bench/fft.tcl bench/supply.tcl bench/noise.tcl
MODEL_FAULT_CMP = CHECKS_FILE= $(TCLSH) handover/model/compare.tcl -jobs $(MODEL_JOBS) -reuse-ref 1 -cache $(MODEL_DIR)/compare/ref_cache.tcl

.PHONY: model model-check model-faults
model: $(MODEL_OSDI) $(MODEL_PARAMS)
handover: model
handover-check-parts: model-check model-faults

$(MODEL_OSDI): handover/model/adimpa_top.va
	@mkdir -p $(MODEL_DIR)
	@openvaf $< -o $@ >$(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; echo "model: openvaf failed on $<"; \
	    $(TCLSH) verify/ledger.tcl record handover "model build adimpa_top" fail \
	        "openvaf failed on $< (log $(MODEL_DIR)/openvaf.log): the model checks cannot run"; exit 1; }
	@echo "model: compiled $< -> $@"

$(MODEL_PARAMS): handover/model/fit.tcl handover/model/model_lib.tcl $(MODEL_BENCH_SRC) \
		$(wildcard netlist/schematic/*.spice) build/kit/kit.tcl handover/chosen.tcl | pex-$(CHOSEN)
	@$(TCLSH) handover/model/fit.tcl -from layout -jobs $(MODEL_JOBS) -params $@ | grep -v ' done (' || \
	    { $(TCLSH) verify/ledger.tcl record handover "model fit adimpa_top" fail \
	        "handover/model/fit.tcl failed: no model card $@, the model checks cannot run"; exit 1; }

model-check: model pex-$(CHOSEN)
	@$(TCLSH) handover/model/compare.tcl -jobs $(MODEL_JOBS) | grep -v ' done ('

# Each fault must fail the comparison (exit 1, not an error) on the row it touches, and that
# row must pass without the fault (else the demonstration proves nothing). The layout's numbers
# are reused from model-check's run (-reuse-ref 1), so only the model side is rerun.
MODEL_FAULTS := "gp6 1.1:dc:I +100uA" "t1100 3.0 t2100 3.0:edge:10-90 % 100uA" "kqp5 2.5 kqp100 2.5 kqn5 2.5 kqn100 2.5:fft:h3"
# every fault is judged and recorded; the target fails after the loop if one was not caught
model-faults: model pex-$(CHOSEN) | model-check
	@$(MODEL_FAULT_CMP) -benches "dc edge fft" -tsv $(MODEL_DIR)/fault_ref.tsv >$(MODEL_DIR)/fault_ref.log 2>&1; \
	    [ $$? -le 1 ] || { cat $(MODEL_DIR)/fault_ref.log; echo "model-faults: the run without a fault failed"; \
	        for f in $(MODEL_FAULTS); do p=$${f%%:*}; rest=$${f#*:}; \
	            $(TCLSH) verify/ledger.tcl record fault "model fault $$p: $${rest%%:*} $${rest#*:}" fail \
	                "not judged: the run without a fault failed (log $(MODEL_DIR)/fault_ref.log)"; done; exit 1; }
	@bad=0; for f in $(MODEL_FAULTS); do \
	    p=$${f%%:*}; rest=$${f#*:}; b=$${rest%%:*}; row=$${rest#*:}; n=$${p%% *}; \
	    name="model fault $$p: $$b $$row"; \
	    status() { awk -F'\t' -v b="$$b" -v r="$$row" '$$1==b && $$2==r {print $$8}' $$1; }; \
	    if [ "$$(status $(MODEL_DIR)/fault_ref.tsv)" != PASS ]; then \
	        echo "model-faults: row '$$b $$row' fails without a fault: the demonstration is inconclusive"; \
	        $(TCLSH) verify/ledger.tcl record fault "$$name" fail \
	            "inconclusive: row '$$b $$row' fails without a fault ($(MODEL_DIR)/fault_ref.tsv)" || true; bad=1; continue; fi; \
	    $(MODEL_FAULT_CMP) -benches $$b -fault "$$p" -out $(MODEL_DIR)/fault -tsv $(MODEL_DIR)/fault_$$n.tsv >$(MODEL_DIR)/fault_$$n.log 2>&1; rc=$$?; \
	    if [ $$rc -eq 1 ] && [ "$$(status $(MODEL_DIR)/fault_$$n.tsv)" = FAIL ]; then \
	        echo "model-faults: '$$p' caught: row '$$b $$row' FAIL ($$(grep -c 'FAIL$$' $(MODEL_DIR)/fault_$$n.tsv) rows fail; $(MODEL_DIR)/fault_$$n.tsv)"; \
	        $(TCLSH) verify/ledger.tcl record fault "$$name" pass \
	            "caught: row '$$b $$row' FAIL ($$(grep -c 'FAIL$$' $(MODEL_DIR)/fault_$$n.tsv) rows fail; $(MODEL_DIR)/fault_$$n.tsv)" || bad=1; \
	    elif $(TCLSH) verify/unmet.tcl fault-listed "$$name" >/dev/null; then \
	        echo "model-faults: planted fault '$$p' NOT caught, and on the list (spec/unmet.tcl, unbuilt): listed"; \
	        $(TCLSH) verify/ledger.tcl record fault "$$name" listed \
	            "not caught (exit $$rc, row '$$b $$row' $$(status $(MODEL_DIR)/fault_$$n.tsv 2>/dev/null || true)); on the list as unbuilt" || bad=1; \
	    else echo "model-faults: planted fault '$$p' NOT caught (exit $$rc, see $(MODEL_DIR)/fault_$$n.log)"; \
	        $(TCLSH) verify/ledger.tcl record fault "$$name" fail \
	            "NOT caught: exit $$rc, row '$$b $$row' $$(status $(MODEL_DIR)/fault_$$n.tsv 2>/dev/null || true) (log $(MODEL_DIR)/fault_$$n.log)" || true; bad=1; fi; \
	done; exit $$bad
