row = "leak_active_sleep_ss"
attempt = "stand-in record for the unit tests"
v1_v = 0.096
v2_v = 0.159
deck = "study/attempts/decks/footer_width.sp"
command = "tclsh study/attempts/run.tcl modes study/attempts/decks/footer_width.sp"
meets_row = false
reason = "a record whose checks all hold without a run"

[tt_085C_1v80]
leak_active_over_sleep = 1.3

