# the modes bench with S1 and S0 through aobuf_x4, as chain32 buffers them, and the wake-up of
# each mode from the select edge at the buffers' inputs
#   signoff extract signoff/deepfooter.toml inv_x1 foot_x4 modesel4 aobuf_x4
#   tclsh study/probes/select_buffered.tcl [-bench FILE] [-netlist FILE]... [-models FILE] [-folder FOLDER] [CORNER ...]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tests/lib/spice.tcl

namespace eval buffered {
    variable cells {inv_x1 foot_x4 modesel4 aobuf_x4}
    variable select_line {xselect s1 s0 v1 v2 vg vdd_select 0 vvss modesel4}

    # the buffers share modesel4's supply, so that the load's source carries the load alone
    variable buffered_lines {
        "xbuffer1 s1 s1_buffered vdd_select 0 vvss aobuf_x4"
        "xbuffer0 s0 s0_buffered vdd_select 0 vvss aobuf_x4"
        "xselect s1_buffered s0_buffered v1 v2 vg vdd_select 0 vvss modesel4"
    }

    # as the sign-off command runs ngspice
    variable init {{set ngbehavior=hsa} {set ng_nomodcheck}}
    variable names {snore_wake_select_ns dream_wake_select_ns sleep_wake_select_ns wake_select_inversions}
}

proc buffered::deck {bench corner models netlists} {
    variable select_line
    variable buffered_lines
    lassign [spice::corner_setting $corner] process temp vdd
    set lines [list "* modes bench with buffered selects at $corner" ".lib \"$models\" $process"]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"

    set found 0
    foreach line [lrange [split [spice::read_text $bench] "\n"] 1 end] {
        if {[string trim $line] eq $select_line} {
            incr found
            lappend lines {*}$buffered_lines
            continue
        }
        lappend lines [spice::include_from [file dirname $bench] $line]
    }
    if {$found != 1} {
        error "$bench holds $found lines '$select_line' where exactly one is needed"
    }
    return [join $lines "\n"]
}

proc buffered::run {bench corner models netlists folder} {
    variable init
    variable names
    set output [spice::run $folder [deck $bench $corner $models $netlists] $init]
    return [spice::figures $output $names]
}

proc buffered::report {corner figures} {
    return [format "%s wake-up from the buffered select edge: Snore %.3f ns, Dream %.3f ns, Sleep %.3f ns,\
        %d inversions" $corner [dict get $figures snore_wake_select_ns] [dict get $figures dream_wake_select_ns] \
        [dict get $figures sleep_wake_select_ns] [expr {round([dict get $figures wake_select_inversions])}]]
}

proc buffered::main {arguments} {
    variable cells
    lassign [spice::command_line $arguments \
        {bench benches/modes.sp netlist {} models "" folder build/probes/select_buffered} netlist] options corners
    set folder [dict get $options folder]
    if {[llength $corners] == 0} {
        set corners {tt_085C_1v80 ss_115C_1v60}
    }
    set netlists [spice::cell_netlists [dict get $options netlist] $cells]
    set models [spice::model_file [dict get $options models]]
    set bench [dict get $options bench]

    set lines {}
    foreach corner $corners {
        set figures [run $bench $corner $models $netlists [file join $folder $corner]]
        lappend lines [report $corner $figures]
    }
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {buffered::main $argv} message]} {
        puts stderr "select_buffered: $message"
        exit 1
    }
}
