# stand-in limits of tests/test_datasheet.tcl
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_085C_1v80"
process = "tt"
vdd = 1.8
temp = 85

[[spec]]
name = "span_ss"
figure = "vgnd.span_v"
min = 0.2
unit = "V"
about = "stand-in span"
corners = ["ss_115C_1v60"]

[[spec]]
name = "ratio_both"
figure = "modes.ratio"
min = 1.1
about = "stand-in ratio"

[[spec]]
name = "error_met"
figure = "modes.error_mv"
max = 5
unit = "mV"
about = "stand-in row that is met"
