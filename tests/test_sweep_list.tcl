source tests/lib/spice.tcl

# a changed list in a copy of the project, built as far as the routed block; the committed
# copies keep the old list until make update
proc sweep_changed_build {copy list footers new} {
    set committed {signoff/sweep.toml benches/sweep_footer.sp blocks/sweep/sweep.v}
    foreach path $committed {
        if {[string match "*$new*" [spice::read_text $path]]} {
            error "$path already names $new, so the case tells nothing"
        }
    }

    # copy without build and .git, so that nothing is shared with other tests
    file delete -force $copy
    file mkdir $copy
    exec tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $copy
    file copy -force $list $copy/signoff/sweep.list

    # the caller's job server is not passed on, to keep the copy's make to one job
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -j1 -C $copy \
            build/sweep/sweep.toml build/sweep/sweep_footer.sp build/sweep/block/sweep.gds 2>@1} message]} {
        error "make in the copy failed: $message"
    }

    set netlist [spice::read_text $copy/build/sweep/sweep.v]
    equal $footers [lmap {line name} [regexp -all -inline -line {^\s+(foot_\w+) footer_\w+ \(\.G\(vg\)\);$} $netlist] {
        set name
    }]
    set deck [spice::read_text $copy/build/sweep/sweep_footer.sp]
    equal $footers [lmap {line name} [regexp -all -inline -line {^x\d+ g vdd 0 d\d+ (\S+)$} $deck] {set name}]
    set toml [spice::read_text $copy/build/sweep/sweep.toml]
    if {![regexp -line {^cells = \[(.*)\]$} $toml -> cells]} {
        error "the configuration lists no cells"
    }
    equal [concat tap fill $footers] [lmap cell [split $cells ,] {string trim $cell " \""}]
    equal $footers [lmap {line name} [regexp -all -inline -line {^figure = "sweep\.(\w+)_on_off_ratio"$} $toml] {
        set name
    }]
    equal 1 [regexp -line {^deck = "build/sweep/sweep_footer\.sp"$} $toml]

    # the routed block holds the new footers
    set def [spice::read_text $copy/build/sweep/block/sweep.def]
    equal [lsort $footers] [lsort [lmap {line name} [regexp -all -inline -line {^\s+- footer_\w+ (foot_\w+) \+ (?:FIXED|PLACED) } $def] {
        set name
    }]]
    if {[file size $copy/build/sweep/block/sweep.gds] == 0} {
        error "the block's GDS is empty"
    }

    foreach path $committed {
        equal [spice::read_text $path] [spice::read_text $copy/$path]
    }
}

# three footers in one row
test sweep_changed_list_reaches_block {
    sweep_changed_build build/tests/sweep_changed tests/cases/sweep_changed.list \
        {foot_n2_w042_l15 foot_n7_w080_l20 foot_n1_w175_l100} foot_n7_w080_l20
}

# three footers too wide to share a gap, in two rows
test sweep_changed_list_of_two_rows_reaches_block {
    sweep_changed_build build/tests/sweep_changed_two_rows tests/cases/sweep_changed_two_rows.list \
        {foot_n15_w059_l100 foot_n11_w050_l100 foot_n24_w120_l25} foot_n11_w050_l100
}
