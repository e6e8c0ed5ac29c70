# unit tests of the generator, the template and the schematic writer
#   tclsh tests/run.tcl [pattern]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval unit {
    variable passed 0
    variable failed 0
    variable filter *
}

proc unit::test {name body} {
    variable passed
    variable failed
    variable filter
    if {![string match $filter $name]} {
        return
    }
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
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

if {[llength $argv] > 0} {
    set unit::filter [lindex $argv 0]
}
namespace eval unit {namespace export test refuses equal}
namespace import unit::*
foreach path [lsort [glob tests/test_*.tcl]] {
    source $path
}
puts "$unit::passed passed, $unit::failed failed"
exit [expr {$unit::failed > 0}]
