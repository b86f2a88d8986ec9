# verify/pex.mk -- the table re-run on the extracted layout (included by the Makefile).
#   pex            extract every rival and bias rival (C and R+C netlists, verify/pex.tcl); the
#                  operating-point smoke test on each rival (verify/pex_op.sh: schematic, C and
#                  R+C agree) and the bias bench on the extracted bias rivals (build/pex/biases.md)
#   pex-sim        the benches on the extracted (C) netlist of PEX_CELLS, form PEX_FORM
#                  (results in build/pex/run/results/<cell>)
#   pex-check      schematic and extracted figures side by side (verify/check.tcl, cells <cell>
#                  and <cell>@pex); fails if an extracted bench gave no number, and, with
#                  PEX_GATE=1 (default), if the extracted column fails a row
#   pex-corners    every bench over all corners on every rival's extracted netlist
#   pex-test       what make test runs: pex, then every bench on the chosen rival's extracted
#                  netlist at the conditions of set pex (spec/spec.tcl), gated (PEX_GATE=1:
#                  every extracted row must pass or be on the list of figures not yet met),
#                  and on rivals A and C's at typical (PEX_RIVALS_FORM), shown beside their
#                  schematics and not judged (a row without a number fails); out-caps
#   out-caps       the capacitance on each output (bench/out_caps.tcl), schematic against the
#                  hand analysis and extracted, each pulled output within the 1 MOhm budget
# Monte Carlo stays on the schematic (its rows show n/r in the extracted column): the
# mismatch is of the devices, which extraction does not change.
PEX_CELLS ?= $(CHOSEN)
PEX_FORM ?= pex
PEX_GATE ?= 1
PEX_BENCHES ?= $(BENCHES)
PEX_DIR := build/pex
BIAS_CELLS := bias_vi bias_vin bias_beta
# rivals A and C after extraction (make pex-test): their table at this form, not judged
PEX_RIVALS_FORM ?= typ

.PHONY: pex pex-op pex-sim pex-check pex-table pex-corners pex-test pex-rivals-table pex-nets
# Every rival and bias rival extracted side by side (make -j; the timing shim's slots hold
# the Magic runs at once to JOBS), then one ledger record per cell, "<cell> pex extraction",
# from the verdict its rule left (layout/Makefile.inc; a missing verdict is a fail). A
# verdict is kept only with an up-to-date stamp, so a cell that cannot be extracted now
# leaves none. Each rival's smoke test records "<cell> pex op" (verify/ledger.tcl, kind pex:
# pex_op.sh's exit code, its PEX-OP lines as the detail); every rival is tested, the target
# fails after if one failed.
pex: build/kit/kit.tcl
	@for c in $(RIVALS) $(BIAS_CELLS); do \
	    { $(MAKE) -q --no-print-directory build/pex/$$c.pex.ok && [ -f $(PEX_DIR)/$$c.pex.verdict ]; } || \
	        rm -f $(PEX_DIR)/$$c.pex.ok $(PEX_DIR)/$$c.pex.verdict; done
	@$(MAKE) --no-print-directory -k -j -O $(RIVALS:%=pex-%) $(BIAS_CELLS:%=pex-%); rc=$$?; \
	    for c in $(RIVALS) $(BIAS_CELLS); do \
	        $(TCLSH) verify/ledger.tcl verdict-file pex "$$c pex extraction" $(PEX_DIR)/$$c.pex.verdict >/dev/null || rc=1; \
	    done; exit $$rc
	@rc=0; for c in $(RIVALS); do \
	    verify/pex_op.sh $$c | tee $(PEX_DIR)/$$c.op.out; r=$${PIPESTATUS[0]}; \
	    d=$$(sed -n 's/^PEX-OP [^ ]* //p' $(PEX_DIR)/$$c.op.out | paste -sd ';' - | sed 's/;/; /g'); \
	    $(TCLSH) verify/ledger.tcl record pex "$$c pex op" $$([ $$r -eq 0 ] && echo pass || echo fail) \
	        "$$([ $$r -eq 0 ] || echo "pex_op.sh exit $$r: ")$${d:-no PEX-OP line}" || r=1; \
	    [ $$r -eq 0 ] || rc=1; done; exit $$rc
	@mkdir -p $(PEX_DIR)/net
	@for c in $(BIAS_CELLS); do printf '* extracted %s (C): make pex\n.include "%s"\n' $$c \
	    "$(abspath $(PEX_DIR))/$$c.spice" > $(PEX_DIR)/net/$$c.spice; done
	@$(TCLSH) bench/bias.tcl -jobs $(JOBS) -netlists $(PEX_DIR)/net -out $(abspath $(PEX_DIR))/run \
	    -report $(PEX_DIR)/biases.md | grep -v ' done (\|^$$' | grep -v '^  info_\(supply\|spread\|noise\)'

# a wrapper per cell that includes the extracted netlist where it lies
PEX_NET_CELLS ?= $(PEX_CELLS)
pex-nets: $(PEX_NET_CELLS:%=pex-%)
	@mkdir -p $(PEX_DIR)/net
	@for c in $(PEX_NET_CELLS); do printf '* extracted %s (C): make pex-sim\n.include "%s"\n' $$c \
	    "$(abspath $(PEX_DIR))/$$c.spice" > $(PEX_DIR)/net/$$c.spice; done
# the benches side by side (make -j; each bench's output printed when it ends), longest first
# (SIM_ORDER). pex-sim-<bench>: PEX_CELLS in form PEX_FORM; pex-rivals-<bench>: rivals A and C
# in form PEX_RIVALS_FORM. Pattern rules (no file of those names: they always run).
PEX_OTHERS := $(filter-out $(CHOSEN),$(RIVALS))
pex-sim: build/kit/kit.tcl pex-nets
	@$(MAKE) --no-print-directory -j -O $(addprefix pex-sim-,$(filter $(PEX_BENCHES),$(SIM_ORDER)))
pex-sim-%: build/kit/kit.tcl
	@echo "== bench $* on the extracted $(PEX_CELLS) ($(PEX_FORM) form)"
	@$(TCLSH) bench/$*.tcl -cells "$(PEX_CELLS)" -mode $(PEX_FORM) -jobs $(JOBS) -netlists $(PEX_DIR)/net \
	    -out $(abspath $(PEX_DIR))/run | grep -v ' done ('
pex-rivals-%: build/kit/kit.tcl
	@echo "== bench $* on the extracted $(PEX_OTHERS) ($(PEX_RIVALS_FORM) form)"
	@$(TCLSH) bench/$*.tcl -cells "$(PEX_OTHERS)" -mode $(PEX_RIVALS_FORM) -jobs $(JOBS) -netlists $(PEX_DIR)/net \
	    -out $(abspath $(PEX_DIR))/run | grep -v ' done ('

# side by side: build/pex/table/<cell> is the schematic's results, <cell>@pex the extracted ones
pex-check: pex-sim
	@$(MAKE) --no-print-directory pex-table
pex-table:
	@for c in $(PEX_CELLS); do mkdir -p $(PEX_DIR)/table; \
	    ln -sfn $(abspath build/results)/$$c $(PEX_DIR)/table/$$c; \
	    ln -sfn $(abspath $(PEX_DIR))/run/results/$$c $(PEX_DIR)/table/$$c@pex; \
	    echo "== post-layout table of $$c: schematic beside extracted (C), $(PEX_FORM) form"; \
	    $(TCLSH) verify/check.tcl -results $(PEX_DIR)/table -cells "$$c $$c@pex" -chosen $$c@pex \
	        -benches "$(PEX_BENCHES)" -gate $(PEX_GATE) -report $(PEX_DIR)/$$c.md \
	        -title "$$c: schematic and extracted layout ($(PEX_FORM) form)" || exit 1; done
# rivals A and C beside their extracted layouts: no column judged (-chosen none), but a row
# without a number fails (verify/check.tcl); build/pex/rivals.md
pex-rivals-table:
	@mkdir -p $(PEX_DIR)/table; for c in $(PEX_OTHERS); do \
	    ln -sfn $(abspath build/results)/$$c $(PEX_DIR)/table/$$c; \
	    ln -sfn $(abspath $(PEX_DIR))/run/results/$$c $(PEX_DIR)/table/$$c@pex; done
	@echo "== post-layout table of $(PEX_OTHERS): schematic beside extracted (C), $(PEX_RIVALS_FORM) form, not judged"
	@$(TCLSH) verify/check.tcl -results $(PEX_DIR)/table -cells "$(foreach c,$(PEX_OTHERS),$(c) $(c)@pex)" -chosen none \
	    -benches "$(BENCHES)" -gate 0 -report $(PEX_DIR)/rivals.md \
	    -title "Rivals $(PEX_OTHERS): schematic and extracted layout ($(PEX_RIVALS_FORM) form)"

# the capacitance on each output at its operating voltage (bench/out_caps.tcl): the chosen
# rival's schematic at typical, held to the hand analysis (hand::out_caps) within 2x, and its
# extracted netlist at set pex; every pulled output within the budget for 1 MOhm at 100 kHz.
# Tables in build/hand/out_caps_sch.md and out_caps_pex.md.
.PHONY: out-caps
out-caps: build/kit/kit.tcl pex-nets
	@mkdir -p build/hand
	@echo "== output capacitance of $(PEX_CELLS): schematic (typ), against the hand analysis"
	@$(TCLSH) bench/out_caps.tcl -cells "$(PEX_CELLS)" -mode typ -view sch -jobs $(JOBS) -out $(abspath build) \
	    -report build/hand/out_caps_sch.md | grep -v ' done ('
	@echo "== output capacitance of $(PEX_CELLS): extracted (C), $(PEX_FORM) form"
	@$(TCLSH) bench/out_caps.tcl -cells "$(PEX_CELLS)" -mode $(PEX_FORM) -view pex -jobs $(JOBS) -netlists $(PEX_DIR)/net \
	    -out $(abspath $(PEX_DIR))/run -report build/hand/out_caps_pex.md | grep -v ' done ('

pex-corners:
	@$(MAKE) --no-print-directory pex-check PEX_CELLS="$(RIVALS)" PEX_FORM=full

# make test: every rival and bias rival extracted (pex); every bench on the chosen rival's
# extracted netlist at set pex, held against the limits and the list (pex-table), and on
# rivals A and C's at typical, shown beside their schematics (pex-rivals-table), all the
# benches of both side by side
pex-test: pex
	@$(MAKE) --no-print-directory pex-nets PEX_NET_CELLS="$(RIVALS)"
	@$(MAKE) --no-print-directory -j -O $(addprefix pex-sim-,$(SIM_ORDER)) $(addprefix pex-rivals-,$(SIM_ORDER)) out-caps
	@$(MAKE) --no-print-directory -k pex-table pex-rivals-table
