# A cut of build/kit/kit.tcl (written by 'make kit', analysis/kit_measure.tcl: a long
# ngspice run): only the numbers a bench deck's head reads, the res_xhigh_po body
# tempco that bench::rtc turns into the netlists' rtc factor. Tests that build a deck
# load this file instead, so they run in a clone without build/. Values in the form
# kit_measure.tcl writes them: tc1 = -1.47e-3 - 5e-7 * rsheet with the tt parameters
# (the '.model resbody' line of sky130_fd_pr__res_xhigh_po), tc2 = 2.7e-6.
dict set kit xhigh tc1 -0.00247
dict set kit xhigh tc2 2.7e-06
