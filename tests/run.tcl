namespace eval unit {
    variable script [file normalize [info script]]
    variable passed 0
    variable failed 0
    variable defined 0
    variable filter *

    # a file that prints more lines than this is stopped and fails
    variable most_lines 100000

    variable runs {}
    variable output
    variable queue {}
    variable running 0
    variable shown 0
    variable files {}
    variable workers 1
}
cd [file dirname [file dirname $unit::script]]

proc unit::test {name body} {
    variable passed
    variable failed
    variable defined
    variable filter
    incr defined
    if {![string match $filter $name]} {
        return
    }
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: [indented $message]"
    } else {
        incr passed
        puts "pass $name"
    }
}

# body must raise an error whose message matches pattern
proc unit::refuses {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted, expected an error matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc unit::equal {expected actual} {
    if {$expected ne $actual} {
        error "expected '$expected', got '$actual'"
    }
}

# only the runner's own lines may start a line with pass or FAIL
proc unit::indented {message} {
    return [string map [list \n "\n    "] $message]
}

# one file in a tclsh of its own; its last line is the record that the parent reads
proc unit::run_file {path} {
    variable passed
    variable failed
    variable defined
    fconfigure stdout -buffering line
    if {[catch {uplevel #0 [list source $path]} message]} {
        incr failed
        puts "FAIL $path: [indented $message]"
    }
    puts "unit record: $passed passed, $failed failed, $defined tests"
    exit 0
}

# workers: -j, else the -j of make in MAKEFLAGS, else one; make -j without a count gives a
# worker for each core
proc unit::jobs {option} {
    if {$option ne ""} {
        return $option
    }
    set count 1
    if {[info exists ::env(MAKEFLAGS)]} {
        foreach word [split $::env(MAKEFLAGS)] {
            if {[regexp {^-j([0-9]*)$} $word -> digits]} {
                set count [expr {$digits eq "" ? [exec nproc] : [scan $digits %d]}]
            }
        }
    }
    return [expr {max(1, $count)}]
}

# seconds of each file in its last full run: the committed table, then this build's own
proc unit::durations {} {
    set seconds [dict create]
    foreach path {tests/durations.txt build/tests/durations.txt} {
        if {![file exists $path]} {
            continue
        }
        set f [open $path r]
        foreach line [split [read $f] "\n"] {
            if {[regexp {^(\S+)\s+([0-9.]+)$} $line -> file value]} {
                dict set seconds $file $value
            }
        }
        close $f
    }
    return $seconds
}

# slowest first, so that the workers finish together; a file without a time goes first,
# because it may be the slowest
proc unit::order {files} {
    set seconds [durations]
    set known {}
    set unknown {}
    foreach path $files {
        if {[dict exists $seconds $path]} {
            lappend known [list $path [dict get $seconds $path]]
        } else {
            lappend unknown $path
        }
    }
    return [concat $unknown [lmap pair [lsort -real -decreasing -index 1 [lsort -index 0 $known]] {lindex $pair 0}]]
}

proc unit::start {path} {
    variable script
    variable runs
    variable output
    variable running
    file mkdir build/tests/logs
    set log [open build/tests/logs/[file rootname [file tail $path]].log w]
    set channel [open "|[list [info nameofexecutable] $script -file $path] 2>@1" r]
    fconfigure $channel -blocking 0
    set output($path) {}
    dict set runs $path [dict create channel $channel log $log started [clock milliseconds] done 0 stopped "" exit ""]
    incr running
    fileevent $channel readable [list unit::collect $path]
}

proc unit::collect {path} {
    variable runs
    variable output
    variable most_lines
    set channel [dict get $runs $path channel]
    set log [dict get $runs $path log]
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[llength $output($path)] < $most_lines} {
            lappend output($path) $line
        } elseif {[dict get $runs $path stopped] eq ""} {
            dict set runs $path stopped "printed more than $most_lines lines and was stopped"
            catch {exec kill {*}[pid $channel]}
        }
    }
    if {[eof $channel]} {
        finish $path
    }
}

proc unit::finish {path} {
    variable runs
    variable running
    variable queue
    set channel [dict get $runs $path channel]
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit "exited with status [lindex $code 2]"}
            CHILDKILLED {set exit "was killed by [lindex $code 2]"}
            default {set exit "ended with '$message'"}
        }
        dict set runs $path exit $exit
    }
    close [dict get $runs $path log]
    dict set runs $path seconds [expr {([clock milliseconds] - [dict get $runs $path started]) / 1000.0}]
    dict set runs $path done 1
    incr running -1
    if {[llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    show
}

# The counts come from the record on the last line, which must agree with the pass and FAIL
# lines above it. Anything else fails the file, and the lines that it did print still count.
proc unit::verdict_of {path} {
    variable runs
    variable output
    set lines $output($path)
    set record [regexp {^unit record: ([0-9]+) passed, ([0-9]+) failed, ([0-9]+) tests$} [lindex $lines end] \
        -> passed failed defined]
    if {$record} {
        set lines [lrange $lines 0 end-1]
    }
    set passes [llength [lsearch -all -regexp $lines {^pass \S}]]
    set fails [llength [lsearch -all -regexp $lines {^FAIL \S}]]
    set problem [dict get $runs $path stopped]
    if {$problem eq ""} {
        set problem [dict get $runs $path exit]
    }
    if {$problem eq "" && !$record} {
        set problem "ended without its record line"
    }
    if {$problem eq "" && ($passed != $passes || $failed != $fails)} {
        set problem "its record says $passed passed and $failed failed, but it printed $passes pass and $fails FAIL lines"
    }
    if {$problem eq "" && $defined == 0 && $failed == 0} {
        set problem "holds no test"
    }
    if {$problem eq ""} {
        return [list $lines $passed $failed ""]
    }
    return [list $lines $passes [expr {$fails + 1}] $problem]
}

# each file's lines in one piece, in the order of the file names, as soon as those before it are done
proc unit::show {} {
    variable runs
    variable files
    variable shown
    variable passed
    variable failed
    while {$shown < [llength $files] && [dict get $runs [lindex $files $shown] done]} {
        set path [lindex $files $shown]
        lassign [verdict_of $path] lines file_passed file_failed problem
        if {[dict get $runs $path stopped] ne ""} {
            set lines [lrange $lines 0 99]
        }
        foreach line $lines {
            puts $line
        }
        if {$problem ne ""} {
            puts "FAIL $path: $problem"
        }
        if {$file_passed + $file_failed > 0} {
            puts [format "%s: %d passed, %d failed in %.1f s" $path $file_passed $file_failed \
                [dict get $runs $path seconds]]
        }
        flush stdout
        incr passed $file_passed
        incr failed $file_failed
        incr shown
    }
}

# kept for ordering the next run
proc unit::write_durations {} {
    variable runs
    variable files
    variable workers
    file mkdir build/tests
    set f [open build/tests/durations.txt w]
    puts $f "# generated by tclsh tests/run.tcl -j $workers, seconds of each file in the last full run"
    foreach path $files {
        puts $f [format "%s %.1f" $path [dict get $runs $path seconds]]
    }
    close $f
}

# an empty run is a failure, so that a missing test folder or a filter that
# matches nothing never reads as a pass
proc unit::verdict {} {
    variable passed
    variable failed
    variable files
    variable filter
    puts "$passed passed, $failed failed"
    if {[llength $files] == 0} {
        puts "FAIL no test files in tests/"
        return 1
    }
    if {$passed + $failed == 0} {
        puts "FAIL no test matches '$filter'"
        return 1
    }
    return [expr {$failed > 0}]
}

proc unit::main {jobs} {
    variable workers $jobs
    variable files
    variable queue
    variable running
    variable filter
    variable runs
    set files [lsort [glob -nocomplain tests/test_*.tcl]]
    set queue [order $files]
    foreach path $files {
        dict set runs $path done 0
    }

    # the filter goes to the files by the environment, because open would take a glob that
    # starts with < or | for a redirection
    set ::env(UNIT_FILTER) $filter
    puts "tests/run.tcl: [llength $files] files, $jobs workers"
    while {[llength $queue] > 0 && $running < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    while {$running > 0} {
        vwait unit::running
    }
    if {$filter eq "*" && [llength $files] > 0} {
        write_durations
    }
    return [verdict]
}

proc unit::usage {} {
    puts stderr "usage: tclsh tests/run.tcl \[-j JOBS\] \[GLOB\]"
    exit 2
}

namespace eval unit {namespace export test refuses equal}
namespace import unit::*

# -j JOBS (or -jJOBS), an optional filter, and -file PATH, by which the runner starts itself on one file
proc unit::arguments {words} {
    variable filter
    set jobs ""
    set file ""
    set rest {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {[regexp {^-j([0-9]*)$} $word -> digits]} {
            set jobs [expr {$digits ne "" ? $digits : [lindex $words [incr i]]}]
            if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
                usage
            }
            set jobs [scan $jobs %d]
        } elseif {$word eq "-file"} {
            set file [lindex $words [incr i]]
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] > 1} {
        usage
    }
    if {[llength $rest] == 1} {
        set filter [lindex $rest 0]
    }
    if {$file ne ""} {
        if {[info exists ::env(UNIT_FILTER)]} {
            set filter $::env(UNIT_FILTER)
        }
        run_file $file
    }
    return [jobs $jobs]
}

exit [unit::main [unit::arguments $argv]]
