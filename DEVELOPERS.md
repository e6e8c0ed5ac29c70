# Working on deepfooter

signoff/deepfooter.limits.toml is a locked copy of the specification's limits and is never edited.
When `signoff lock` reports a difference, copy the locked files again from the shared folder beside
the work tree:

    rsync -rl --exclude pending ../shared/lock/ .

A view that the build writes (LEF, footer CDL) is committed after `make update`, and the sign-off
run's rebuilt check compares it with a fresh build. Every build works in a folder of its own
(build/work/CELL) and publishes its files by rename, so cells can be built side by side with
`make -j`.

A planted fault is a patch in tests/faults/ with a [[fault]] entry in signoff/deepfooter.toml. Its
first lines say that it is a deliberate test bug.

## Unit tests

`tclsh tests/run.tcl [-j JOBS] [GLOB]` runs each file tests/test_*.tcl in a tclsh of its own,
JOBS files at a time, and within them the tests whose names match GLOB. Without -j the count is
the -j of make, so `make -j4 test` runs four files at a time and plain `make test` one. Files
start slowest first, by the seconds in tests/durations.txt, and a file not listed there starts
before the listed ones. Each file's lines are printed in one piece, in the order of the file
names, and its output is also written to build/tests/logs/ while it runs. The last line is
`N passed, N failed`, and the exit status is 1 when a test failed or none ran.

A file fails as a whole when it stops before its last line, exits with an error, is killed, holds
no test, prints more than 100,000 lines, or prints pass and FAIL lines that disagree with its
own count. There is no time limit, so a file that hangs holds up the run.

Because the files run side by side and share no interpreter, a file sources all that it uses,
and a test writes only into folders of its own, which go under build/tests/ wherever the tool
takes a folder. `signoff extract` is called through extract_cells (tests/lib/extract.tcl), which
gives it a folder of the test's own, because by default it writes build/extracted and empties a
log folder named after the first cell.

A full run writes the seconds of each file to build/tests/durations.txt. Copy it to
tests/durations.txt when files have been added or have grown slower.
