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
#   pex-test       what make test runs: pex, then pex-check on the chosen rival, at the
#                  conditions of set pex (spec/spec.tcl), gated (PEX_GATE=1: every extracted
#                  row must pass or be on the list of figures not yet met), on the
#                  benches the parasitic capacitance moves (PEX_BENCHES_CI). The DC benches (dc,
#                  compliance: 5.5 of 17 min on 2 cores) are left to make pex-check: a C netlist has
#                  no wire resistance, and pex_op.sh already holds the full-scale current of the
#                  C and R+C netlists against the schematic's (106.15 / 106.16 / 106.18 uA for B)
# Monte Carlo stays on the schematic (its rows show n/r in the extracted column): the
# mismatch is of the devices, which extraction does not change.
PEX_CELLS ?= $(CHOSEN)
PEX_FORM ?= pex
PEX_GATE ?= 1
PEX_BENCHES ?= $(BENCHES)
PEX_BENCHES_CI := rout zout supply noise edge electrode fft startup psrr tissue
PEX_DIR := build/pex
BIAS_CELLS := bias_vi bias_vin bias_beta

.PHONY: pex pex-op pex-sim pex-check pex-corners pex-test
# each extraction records "<cell> pex extraction" (layout/Makefile.inc, pex-%); each rival's
# smoke test records "<cell> pex op" (verify/ledger.tcl, kind pex: pex_op.sh's exit code, its
# PEX-OP lines as the detail); every rival is tested, the target fails after if one failed
pex: build/kit/kit.tcl $(RIVALS:%=pex-%) $(BIAS_CELLS:%=pex-%)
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
pex-sim: build/kit/kit.tcl $(PEX_CELLS:%=pex-%)
	@mkdir -p $(PEX_DIR)/net
	@for c in $(PEX_CELLS); do printf '* extracted %s (C): make pex-sim\n.include "%s"\n' $$c \
	    "$(abspath $(PEX_DIR))/$$c.spice" > $(PEX_DIR)/net/$$c.spice; done
	@for b in $(PEX_BENCHES); do echo "== bench $$b on the extracted $(PEX_CELLS) ($(PEX_FORM) form)"; \
	    $(TCLSH) bench/$$b.tcl -cells "$(PEX_CELLS)" -mode $(PEX_FORM) -jobs $(JOBS) -netlists $(PEX_DIR)/net \
	    -out $(abspath $(PEX_DIR))/run | grep -v ' done (' || exit 1; done

# side by side: build/pex/table/<cell> is the schematic's results, <cell>@pex the extracted ones
pex-check: pex-sim
	@for c in $(PEX_CELLS); do mkdir -p $(PEX_DIR)/table; \
	    ln -sfn $(abspath build/results)/$$c $(PEX_DIR)/table/$$c; \
	    ln -sfn $(abspath $(PEX_DIR))/run/results/$$c $(PEX_DIR)/table/$$c@pex; \
	    echo "== post-layout table of $$c: schematic beside extracted (C), $(PEX_FORM) form"; \
	    $(TCLSH) verify/check.tcl -results $(PEX_DIR)/table -cells "$$c $$c@pex" -chosen $$c@pex \
	        -benches "$(PEX_BENCHES)" -gate $(PEX_GATE) -report $(PEX_DIR)/$$c.md \
	        -title "$$c: schematic and extracted layout ($(PEX_FORM) form)" || exit 1; done

pex-corners:
	@$(MAKE) --no-print-directory pex-check PEX_CELLS="$(RIVALS)" PEX_FORM=full

pex-test: pex
	@$(MAKE) --no-print-directory pex-check PEX_BENCHES="$(PEX_BENCHES_CI)"
