# verify/faults.mk -- planted layout faults in adimpa_b (verify/layout_faults.tcl).
# Include from the top Makefile, after layout/Makefile.inc (it has the layout rule):
#     include verify/faults.mk
# Target:
#   faults-layout   build every faulty copy of adimpa_b under build/faults/<fault>/, run
#                   Magic DRC, KLayout DRC, extraction + LVS and the layout query on each
#                   and on the clean layout; fails unless every fault is caught by its
#                   checker and the clean layout passes all checks (about 2.5 min, 2 jobs)
# FAULTS_JOBS     faults checked in parallel (default 2)
# FAULTS          a subset, e.g. make faults-layout FAULTS="short_out no_ring"
FAULTS_JOBS ?= 2
FAULTS ?=
.PHONY: faults-layout faults-layout-clean
faults-layout: build/layout/adimpa_b.gds
	JOBS=$(FAULTS_JOBS) tclsh verify/layout_faults.tcl $(FAULTS)

# only this target's folders (build/faults/ is shared with other fault demos)
FAULTS_LAYOUT_DIRS = clean gate_drain poly_diff poly_diff_only no_ring mis_size short_out open_outn m1_space no_dummy
faults-layout-clean:
	rm -rf $(FAULTS_LAYOUT_DIRS:%=build/faults/%)
