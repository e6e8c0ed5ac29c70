# an attempt deck under the modes or vgnd bench, on the extracted cells at each corner
#   make -j2 cells; signoff extract signoff/deepfooter.toml inv_x1 foot_x2 foot_x4 modesel4
#   tclsh study/attempts/run.tcl BENCH DECK [CORNER ...]

set attempts_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $attempts_root tests/lib/spice.tcl]

namespace eval attempts {
    variable cells {inv_x1 foot_x2 foot_x4 modesel4}
    variable extracted build/extracted
    variable corners {tt_085C_1v80 ss_115C_1v60}

    # the sign-off command runs ngspice with HSPICE compatibility, which moves the load's
    # leakage by about 0.1 %
    variable init {{set ngbehavior=hsa} {set ng_nomodcheck}}

    # what each bench prints; the modes bench may leave out a ratio over 0 and the spacing
    variable modes {snore dream sleep active}
    variable mode_figures {leak_pa vg_v vvss_v wake_from_v wake_ns wake_energy_fj wake_charge_fc resupply_fj}
    variable figures {
        modes {vg_error_mv wake_sleep_ns leak_inversions wake_inversions gmin_shift_mv}
        vgnd {rising_steps span_v vvss_at_0v_v gmin_shift_mv}
    }
    variable optional {
        modes {
            leak_dream_over_snore leak_sleep_over_dream leak_active_over_sleep wake_snore_over_dream
            wake_dream_over_sleep gap_spread_pct
        }
        vgnd {}
    }
}

proc attempts::bench {name} {
    variable figures
    if {![dict exists $figures $name]} {
        error "attempts run under the [join [dict keys $figures] { and }] benches, not '$name'"
    }
    return [file normalize benches/$name.sp]
}

# the lines of a file with its includes in place, each resolved from its own file's folder
proc attempts::expand {path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nested more than eight deep"
    }
    set lines {}
    foreach line [split [spice::read_text $path] "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            set included [file normalize $included]
            if {![file isfile $included]} {
                error "$path: .include $included names no file"
            }
            lappend lines "* from $included"
            lappend lines {*}[expand $included [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } elseif {[regexp -nocase {^\s*\.(lib|temp)\s} $line] ||
                [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            error "$path: '[string trim $line]' would override the corner that the runner sets"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc attempts::defined {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# The run deck: corner, extracted cells, the attempt, then the bench.
# A cell that the attempt defines itself is included as CELL_extracted, so that the attempt's
# definition can wrap it. ngspice keeps the first of two definitions of a subcircuit and says
# nothing, so a name defined twice is refused.
proc attempts::deck {bench path corner} {
    variable cells
    variable extracted
    set bench_deck [bench $bench]
    lassign [spice::corner_setting $corner] process temp vdd
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    set body [lrange [expand [file normalize $path]] 1 end]
    lappend body "* from $bench_deck" {*}[expand $bench_deck]
    set own [defined $body]
    foreach name $own {
        if {[string match sky130_* $name]} {
            error "$path: subcircuit $name would clash with the kit's own"
        }
    }

    set lines [list "* attempt $path under $bench at $corner" ".lib \"$models\" $process" ".temp $temp" ".param vdd=$vdd"]
    foreach cell $cells {
        set netlist [file normalize $extracted/$cell.spice]
        if {![file isfile $netlist]} {
            error "no extracted netlist $netlist (run signoff extract signoff/deepfooter.toml $cells)"
        }
        set text [spice::read_text $netlist]
        if {[lsearch -exact $own $cell] >= 0} {
            set count [regsub -all -nocase "(\\.(?:subckt|ends)\\s+)$cell\\M" $text "\\1${cell}_extracted" text]
            if {$count == 0} {
                error "$netlist holds no subcircuit $cell"
            }
        }
        lappend lines "* from $netlist" {*}[split $text "\n"]
    }
    lappend lines {*}$body ".end"

    set seen {}
    foreach name [defined $lines] {
        if {[lsearch -exact $seen $name] >= 0} {
            error "$path: subcircuit $name is defined twice at $corner"
        }
        lappend seen $name
    }
    return [join $lines "\n"]
}

# figures that the bench prints, each once and as a number; a ratio or the spacing that the
# bench leaves out is absent from the result
proc attempts::parse {bench output} {
    variable modes
    variable mode_figures
    variable figures
    variable optional
    bench $bench
    if {[regexp -nocase -line {^.*(\merror\M|aborted|failed).*$} $output line]} {
        error "ngspice reported: [string trim $line]"
    }
    set required [dict get $figures $bench]
    if {$bench eq "modes"} {
        foreach mode $modes {
            foreach name $mode_figures {
                lappend required ${mode}_$name
            }
        }
    }
    set found [spice::figures $output $required]
    foreach name [dict get $optional $bench] {
        if {[regexp -line "^\\s*$name\\s*=" $output]} {
            dict set found $name [dict get [spice::figures $output [list $name]] $name]
        }
    }
    return $found
}

proc attempts::named {job} {
    lassign $job bench path corner
    return "$path under $bench at $corner"
}

proc attempts::folder {bench path corner} {
    return build/attempts/$bench/[file rootname [file tail $path]]/$corner
}

# Runs of {bench deck corner}, two at a time, each with one ngspice thread; the figures of each run by
# its job. Every run is finished before a failure is raised, so that no ngspice is left behind.
proc attempts::run_all {runs {width 2}} {
    variable pending $runs
    variable running 0
    variable results [dict create]
    variable failures {}
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $width && [llength $pending] > 0} {
            set pending [lassign $pending job]
            if {[catch {start $job} message]} {
                lappend failures "[named $job]: $message"
            }
        }
        if {$running > 0} {
            vwait [namespace current]::running
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
    return $results
}

proc attempts::start {job} {
    variable init
    variable running
    lassign $job bench path corner
    set folder [folder $bench $path $corner]
    set text [deck $bench $path $corner]
    file delete -force $folder
    file mkdir $folder
    set f [open $folder/run.sp w]
    puts $f $text
    close $f
    set f [open $folder/.spiceinit w]
    puts $f [join [concat {{set num_threads=1}} $init] "\n"]
    close $f
    set pipe [open [list | sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $folder] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $job $folder ""]
    incr running
}

proc attempts::collect {pipe job folder output} {
    variable running
    variable results
    variable failures
    append output [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list [namespace current]::collect $pipe $job $folder $output]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set f [open $folder/run.out w]
    puts $f $output
    close $f
    if {$status} {
        lappend failures "[named $job]: ngspice failed on $folder/run.sp: [string range $output end-600 end]"
    } elseif {[catch {parse [lindex $job 0] $output} figures]} {
        lappend failures "[named $job]: $figures ($folder/run.out)"
    } else {
        dict set results $job $figures
    }
    incr running -1
}

proc attempts::main {arguments} {
    variable corners
    if {[llength $arguments] < 2} {
        error "usage: tclsh study/attempts/run.tcl BENCH DECK \[CORNER ...\]"
    }
    set arguments [lassign $arguments bench path]
    bench $bench
    if {[llength $arguments] > 0} {
        set corners $arguments
    }
    foreach corner $corners {
        spice::corner_setting $corner
    }
    set results [run_all [lmap corner $corners {list $bench $path $corner}]]
    foreach corner $corners {
        dict for {name value} [dict get $results [list $bench $path $corner]] {
            puts "$corner $name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $attempts_root
    if {[catch {attempts::main $argv} message]} {
        puts stderr "attempts: $message"
        exit 1
    }
}
