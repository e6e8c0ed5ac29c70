# footer gate levels for the V1 and V2 search
#   make -j2 cells; signoff extract signoff/deepfooter.toml inv_x1 foot_x4 modesel4
#   tclsh study/bias/sweep.tcl CORNER

set sweep_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $sweep_root tests/lib/spice.tcl]
source [file join $sweep_root study/bias/search.tcl]

namespace eval sweep {
    variable cells {inv_x1 foot_x4 modesel4}

    # select edges of 20 ps at 0.1 ns, as in the modes bench; a 1 ps step resolves the 10 mV
    # crossing of VVSS
    variable edge {0.1n 20p 20p 1 2}
    variable stop 1.5n
    variable threshold 0.01
    variable vg_tolerance 0.005

    # HSPICE compatibility, as the sign-off command runs ngspice; without it the load leaks about
    # 0.1 % more at ss_115C_1v60
    variable init {{set ngbehavior=hsa} {set ng_nomodcheck}}
}

# tt_085C_1v80 is process tt, 85 C, 1.80 V
proc sweep::corner_setting {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_([0-9]{3})C_([0-9])v([0-9]{2})$} $corner -> process temp volts hundredths]} {
        error "corner '$corner' is not written as PROCESS_TTTC_VvVV (tt_085C_1v80)"
    }
    return [list $process [scan $temp %d] $volts.$hundredths]
}

# select sources set to a code before a run: op reads the dc value, the transient starts there
# and switches to 11
proc sweep::select {code vdd} {
    variable edge
    set lines {}
    foreach source {vsel1 vsel0} bit [split $code ""] {
        set start [expr {$bit ? $vdd : 0}]
        lappend lines "alter $source dc = $start" "alter @$source\[pulse\] = \[ $start $vdd $edge \]"
    }
    return $lines
}

# op, then the wake-up transient from that state
proc sweep::measure {mode suffix vdd wake} {
    variable stop
    variable threshold
    set lines [list "op" \
        "let leak = -i(vdd) * 1e12" \
        "echo \"${mode}_leak_pa$suffix = \$&leak\"" \
        "echo \"${mode}_vvss_v$suffix = \$&v(vvss)\"" \
        "echo \"${mode}_vg_v$suffix = \$&v(vg)\""]
    if {$wake} {
        lappend lines "tran 1p $stop 0 1p" \
            "meas tran vg_cross when v(vg)=[expr {$vdd / 2}] rise=1" \
            "meas tran vvss_at_cross find v(vvss) at=vg_cross" \
            "if vvss_at_cross < $threshold" \
            "let wake = 0" \
            "else" \
            "meas tran vvss_low when v(vvss)=$threshold fall=1 td=vg_cross" \
            "let wake = (vvss_low - vg_cross) * 1e9" \
            "end" \
            "echo \"${mode}_wake_ns$suffix = \$&wake\""
    }
    lappend lines "destroy all"
    return $lines
}

proc sweep::deck {corner levels_mv netlists load models} {
    lassign [corner_setting $corner] process temp vdd
    set lines [list "* bias sweep at $corner" ".lib \"$models\" $process"]
    foreach netlist [concat $netlists [list $load]] {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".temp $temp" \
        ".option gmin=1e-15 abstol=1e-15 noinit" \
        "" \
        "vdd vdd 0 $vdd" \
        "vselect vselect 0 $vdd" \
        "vhigh high 0 $vdd" \
        "vsel1 s1 0 dc 0 pulse(0 $vdd $sweep::edge)" \
        "vsel0 s0 0 dc 0 pulse(0 $vdd $sweep::edge)" \
        "vbias1 v1 0 0" \
        "vbias2 v2 0 0" \
        "xselect s1 s0 v1 v2 vg vselect 0 vvss modesel4" \
        "xfooter vg vdd 0 vvss foot_x4" \
        "xload vdd 0 vvss high load_block" \
        "" \
        ".control" \
        "save vg vvss vdd#branch"

    # snore and active
    lappend lines {*}[select 00 $vdd] {*}[measure snore "" $vdd 1]
    lappend lines {*}[select 11 $vdd] {*}[measure active "" $vdd 0]

    # V1 and V2 held at the same level, so the level that is not selected moves nothing
    lappend lines "foreach level_mv $levels_mv" \
        "let level = \$level_mv / 1000" \
        "alter vbias1 dc = \$&level" \
        "alter vbias2 dc = \$&level"
    lappend lines {*}[select 01 $vdd] {*}[measure dream "_\$level_mv" $vdd 1]
    lappend lines {*}[select 10 $vdd] {*}[measure sleep "_\$level_mv" $vdd 1]
    lappend lines "end" ".endc" ".end"
    return [join $lines "\n"]
}

# The gate level of every steady state must be the one its code selects, or the code was not set.
proc sweep::parse {output corner levels_mv} {
    variable vg_tolerance
    if {[regexp -nocase -line {^.*(\merror\M|aborted|failed|no such).*$} $output line]} {
        error "ngspice reported at $corner: [string trim $line]"
    }
    set figures [spice::figures $output [bias::figure_names $levels_mv]]
    set vdd [lindex [corner_setting $corner] 2]
    set expected [dict create snore_vg_v 0 active_vg_v $vdd]
    foreach level $levels_mv {
        dict set expected dream_vg_v_$level [expr {$level / 1000.0}]
        dict set expected sleep_vg_v_$level [expr {$level / 1000.0}]
    }
    dict for {name level} $expected {
        if {abs([dict get $figures $name] - $level) > $vg_tolerance} {
            error "$corner: $name is [dict get $figures $name] V where $level V is selected"
        }
    }
    return $figures
}

proc sweep::run {corner levels_mv netlists load models folder} {
    variable init
    file delete -force $folder
    set output [spice::run $folder [deck $corner $levels_mv $netlists $load $models] $init]
    set f [open $folder/run.out w]
    puts $f $output
    close $f
    return [parse $output $corner $levels_mv]
}

proc sweep::write_figures {path corner levels_mv figures} {
    set f [open $path.part w]
    puts $f "# tclsh study/bias/sweep.tcl $corner"
    foreach name [bias::figure_names $levels_mv] {
        puts $f "$name = [dict get $figures $name]"
    }
    close $f
    file rename -force $path.part $path
}

proc sweep::main {corner} {
    variable cells
    corner_setting $corner
    set netlists {}
    foreach cell $cells {
        set path [file normalize build/extracted/$cell.spice]
        if {![file isfile $path]} {
            error "no extracted netlist $path (run signoff extract signoff/deepfooter.toml $cells)"
        }
        lappend netlists $path
    }
    set models [spice::model_file]
    set folder build/study/bias/$corner
    set figures [run $corner $bias::grid_mv $netlists [file normalize benches/load.sp] $models $folder]
    write_figures $folder/figures.txt $corner $bias::grid_mv $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $sweep_root
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/bias/sweep.tcl CORNER"
        exit 2
    }
    set start [clock seconds]
    if {[catch {sweep::main [lindex $argv 0]} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
    puts "sweep: [lindex $argv 0] in [expr {[clock seconds] - $start}] s"
}
