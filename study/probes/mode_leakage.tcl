# the modes bench's load and foot_x4 with the footer gate held by an ideal source at 0 V, V1, V2
# and VDD, and Snore's wake-up with the gate stepped in 20 ps against the gate driven by modesel4
#   signoff extract signoff/deepfooter.toml inv_x1 foot_x4 modesel4
#   tclsh study/probes/mode_leakage.tcl [-levels FILE] [-netlist FILE]... [-models FILE] [-folder FOLDER] [CORNER ...]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tests/lib/spice.tcl

namespace eval probe {
    variable cells {inv_x1 foot_x4 modesel4}
    variable modes {Snore Dream Sleep Active}

    # as the sign-off command runs ngspice
    variable init {{set ngbehavior=hsa} {set ng_nomodcheck}}

    # the modes bench's edges and wake-up window
    variable edge {0.1n 20p 20p 1 2}
    variable stop 2n
    variable threshold 0.01
}

proc probe::deck {corner models netlists levels} {
    variable modes
    variable edge
    variable stop
    variable threshold
    lassign [spice::corner_setting $corner] process temp vdd
    lassign $levels v1 v2
    set half [expr {$vdd / 2}]
    set high [expr {0.9 * $vdd}]
    set lines [list "* footer gate from an ideal source and from modesel4 at $corner" \
        ".lib \"$models\" $process"]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".include \"[file normalize benches/load.sp]\"" \
        ".temp $temp" \
        ".option gmin=1e-15 abstol=1e-15" \
        "" \
        "vdd vdd 0 $vdd" \
        "vhigh high 0 $vdd" \
        "vg vg 0 dc 0 pulse(0 $vdd $edge)" \
        "xload vdd 0 vvss high load_block" \
        "xfooter vg vdd 0 vvss foot_x4" \
        "" \
        "* a copy with the gate from modesel4, each part on a supply of its own" \
        "vdd_copy vdd_copy 0 $vdd" \
        "vdd_select vdd_select 0 $vdd" \
        "vsel1 s1 0 dc 0 pulse(0 $vdd $edge)" \
        "vsel0 s0 0 dc 0 pulse(0 $vdd $edge)" \
        "vbias1 v1 0 $v1" \
        "vbias2 v2 0 $v2" \
        "xselect s1 s0 v1 v2 vg_select vdd_select 0 vvss_select modesel4" \
        "xload_select vdd_copy 0 vvss_select high load_block" \
        "xfooter_select vg_select vdd_copy 0 vvss_select foot_x4" \
        "" \
        ".control"

    # steady leakage at each gate level
    foreach mode $modes level [list 0 $v1 $v2 $vdd] {
        set name leak_[string tolower $mode]_pa
        lappend lines "alter vg dc = $level" "op" "let value = -i(vdd) * 1e12" "echo \"$name = \$&value\""
    }

    # both wake-ups from Snore in one run
    lappend lines "alter vg dc = 0" \
        "tran 1p $stop 0 1p" \
        "meas tran ideal_cross when v(vg)=$half rise=1" \
        "meas tran ideal_awake when v(vvss)=$threshold fall=1 td=ideal_cross" \
        "meas tran select_cross when v(vg_select)=$half rise=1" \
        "meas tran select_high when v(vg_select)=$high rise=1" \
        "meas tran select_awake when v(vvss_select)=$threshold fall=1 td=select_cross" \
        "let value = (ideal_awake - ideal_cross) * 1e9" \
        "echo \"ideal_wake_ns = \$&value\"" \
        "let value = (select_awake - select_cross) * 1e9" \
        "echo \"select_wake_ns = \$&value\"" \
        "let value = (select_high - select_cross) * 1e12" \
        "echo \"select_vg_rise_ps = \$&value\"" \
        ".endc" ".end"
    return [join $lines "\n"]
}

proc probe::run {corner models netlists levels folder} {
    variable init
    set names {leak_snore_pa leak_dream_pa leak_sleep_pa leak_active_pa ideal_wake_ns select_wake_ns
        select_vg_rise_ps}
    set output [spice::run $folder [deck $corner $models $netlists $levels] $init]
    if {[regexp -nocase -line {^.*(\merror\M|aborted|failed).*$} $output line]} {
        error "ngspice reported on $folder/run.sp: [string trim $line]"
    }
    return [spice::figures $output $names]
}

proc probe::report {corner levels figures} {
    variable modes
    lassign [spice::corner_setting $corner] process temp vdd
    set parts {}
    foreach mode $modes level [concat 0 $levels $vdd] {
        lappend parts [format "%s %.1f pA (VG %.3f V)" $mode [dict get $figures leak_[string tolower $mode]_pa] $level]
    }
    return [list "$corner leakage: [join $parts {, }]" \
        [format "%s wake-up from Snore: %.3f ns with the gate stepped in 20 ps, %.3f ns through modesel4,\
            whose VG rises from 50 to 90 %% in %.1f ps" $corner [dict get $figures ideal_wake_ns] \
            [dict get $figures select_wake_ns] [dict get $figures select_vg_rise_ps]]]
}

proc probe::main {arguments} {
    variable cells
    lassign [spice::command_line $arguments \
        {levels benches/levels.sp netlist {} models "" folder build/probes/mode_leakage} netlist] options corners
    set folder [dict get $options folder]
    if {[llength $corners] == 0} {
        set corners {tt_085C_1v80 ss_115C_1v60}
    }
    set netlists [spice::cell_netlists [dict get $options netlist] $cells]
    set models [spice::model_file [dict get $options models]]
    set levels [spice::levels [dict get $options levels]]

    set lines {}
    foreach corner $corners {
        set figures [run $corner $models $netlists $levels [file join $folder $corner]]
        lappend lines {*}[report $corner $levels $figures]
    }
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} message]} {
        puts stderr "mode_leakage: $message"
        exit 1
    }
}
