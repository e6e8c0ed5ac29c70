row = "vgnd_span_ss"
attempt = "stand-in record for the unit tests"
v1_v = 0.096
v2_v = 0.159
deck = "study/attempts/decks/footer_width.sp"
command = "tclsh study/attempts/run.tcl vgnd study/attempts/decks/footer_width.sp"
meets_row = true
reason = "a record whose checks all hold without a run"

[tt_085C_1v80]
span_v = 0.59

[ss_115C_1v60]
span_v = 0.1999
