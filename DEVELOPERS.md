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
