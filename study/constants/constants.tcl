# single-device constants I0, Vth, S and eta of the footer's and the load's nfet_01v8
#   tclsh study/constants/constants.tcl [-deck D] [-models M] [-folder F] CORNER >FILE

set constants_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $constants_root tests/lib/spice.tcl]

namespace eval constants {
    variable devices {footer load}
    variable drain_low 0.1
    variable gate_step 0.005
    variable drain_step 0.01

    # Vth is the gate voltage at which the drain current with 0.1 V on the drain reaches 100 nA a
    # square. S is fitted from 1e-5 to 1e-3 of that current and eta read at 1e-4 of it.
    variable threshold_current 1e-7
    variable window {1e-5 1e-3}
    variable reference 1e-4
    variable least_points 10

    # the sign-off command runs ngspice in HSPICE compatibility, and so does every study run
    variable init {{set ngbehavior=hsa} {set ng_nomodcheck}}
}

proc constants::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# width, length and fingers of each device from the deck's .param lines
proc constants::sizes {text deck} {
    variable devices
    set params {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            append params " $rest"
        }
    }
    set sizes [dict create]
    foreach device $devices {
        foreach size {width length fingers} {
            set found [regexp -all -inline "(?:^|\\s)${device}_$size\\s*=\\s*(\\S+)" $params]
            if {[llength $found] != 2} {
                error "$deck: ${device}_$size is set [expr {[llength $found] / 2}] times where exactly once is needed"
            }
            set value [lindex $found 1]
            if {![is_number $value] || $value <= 0} {
                error "$deck: ${device}_$size is '$value', not a positive number"
            }
            dict set sizes $device $size $value
        }
    }
    return $sizes
}

# gate sweeps of each device at both drain levels and the footer's drain sweep, checked point by point
proc constants::parse {output corner} {
    variable devices
    variable drain_low
    variable gate_step
    variable drain_step
    if {[regexp -nocase -line {^.*(\merror\M|aborted).*$} $output line]} {
        error "ngspice reported at $corner: [string trim $line]"
    }
    set supply [dict get [spice::figures $output supply_v] supply_v]
    set vdd [lindex [spice::corner_setting $corner] 2]
    if {abs($supply - $vdd) > 1e-3} {
        error "ran at $supply V where $corner needs $vdd V"
    }

    set curves [dict create]
    foreach device $devices {
        foreach level {low high} {
            dict set curves $device/$level {}
        }
    }
    dict set curves footer/on {}
    set number 0
    foreach line [split $output "\n"] {
        incr number
        set line [string trim $line]
        if {[regexp {^gate_point\M} $line]} {
            if {![regexp {^gate_point (\S+) (\S+) (\S+) (\S+)$} $line -> device drain gate current]
                    || [lsearch -exact $devices $device] < 0} {
                error "$corner: line $number is not `gate_point DEVICE DRAIN GATE CURRENT`: $line"
            }
            foreach value [list $drain $gate $current] {
                if {![is_number $value]} {
                    error "$corner: line $number holds '$value', not a number: $line"
                }
            }
            if {abs($drain - $drain_low) < 1e-6} {
                set level low
            } elseif {abs($drain - $supply) < 1e-6} {
                set level high
            } else {
                error "$corner: line $number has the drain at $drain V, neither $drain_low V nor the supply"
            }
            dict lappend curves $device/$level [list $gate $current]
        } elseif {[regexp {^drain_point\M} $line]} {
            if {![regexp {^drain_point footer (\S+) (\S+)$} $line -> drain current]} {
                error "$corner: line $number is not `drain_point footer DRAIN CURRENT`: $line"
            }
            foreach value [list $drain $current] {
                if {![is_number $value]} {
                    error "$corner: line $number holds '$value', not a number: $line"
                }
            }
            dict lappend curves footer/on [list $drain $current]
        }
    }

    # every sweep runs from 0 V to the supply in its own step
    foreach {device level step} [list footer low $gate_step footer high $gate_step load low $gate_step \
            load high $gate_step footer on $drain_step] {
        set points [dict get $curves $device/$level]
        set count [expr {round($supply / $step) + 1}]
        if {[llength $points] != $count} {
            error "$corner: the $level sweep of $device holds [llength $points] points where $count are needed"
        }
        set index 0
        foreach point $points {
            if {abs([lindex $point 0] - $index * $step) > 1e-6} {
                error "$corner: point $index of the $level sweep of $device is at [lindex $point 0] V,\
                    not [expr {$index * $step}] V"
            }
            incr index
        }
    }
    return [list $supply $curves]
}

# least-squares line of log10 current on voltage: slope and intercept
proc constants::fit {points} {
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x current
        set y [expr {log10($current)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# gate voltage at which a rising sweep first reaches a current, interpolated on log10 current
proc constants::gate_at {points current what} {
    lassign [lindex $points 0] gate first
    if {$first >= $current} {
        error [format "%s is already %.4g A at %g V, at or above %.4g A" $what $first $gate $current]
    }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous x0 i0
        lassign $point x1 i1
        if {$i1 >= $current} {
            if {$i0 <= 0} {
                error [format "%s is %.4g A at %g V, below the log scale" $what $i0 $x0]
            }
            set y0 [expr {log10($i0)}]
            return [expr {$x0 + ($x1 - $x0) * (log10($current) - $y0) / (log10($i1) - $y0)}]
        }
    }
    error [format "%s never reaches %.4g A" $what $current]
}

# Constants of one device from its gate sweeps, currents a square. The weak-inversion line
# log10 Id = a + b Vgs is fitted at the low drain level, so S = 1 / b, and I0 is the line at
# Vgs = Vth with the DIBL term of the low drain level taken out, so that
# Id = I0 (W/L) 10^((Vgs - Vth + eta Vds) / S) holds on the fitted line.
proc constants::device {name low high width length fingers supply} {
    variable drain_low
    variable threshold_current
    variable window
    variable reference
    variable least_points
    set squares [expr {$width * $fingers / $length}]
    foreach level {low high} {
        set $level [lmap point [set $level] {list [lindex $point 0] [expr {[lindex $point 1] / $squares}]}]
    }

    lassign $window bottom top
    set bottom [expr {$bottom * $threshold_current}]
    set top [expr {$top * $threshold_current}]
    if {[lindex $low 0 1] >= $bottom} {
        error [format "%s carries %.3g A a square at 0 V of gate, not below the weak-inversion window's %.3g A" \
            $name [lindex $low 0 1] $bottom]
    }
    set inside {}
    foreach point $low {
        if {[lindex $point 1] >= $bottom && [lindex $point 1] <= $top} {
            lappend inside $point
        }
    }
    if {[llength $inside] < $least_points} {
        error "$name: the weak-inversion window holds [llength $inside] points, fewer than $least_points"
    }
    lassign [fit $inside] slope intercept
    if {$slope <= 0} {
        error "$name: the drain current does not rise with the gate in weak inversion"
    }

    set vth [gate_at $low $threshold_current "$name at $drain_low V of drain"]
    set current [expr {$reference * $threshold_current}]
    set shift [expr {[gate_at $low $current "$name at $drain_low V of drain"] \
        - [gate_at $high $current "$name at $supply V of drain"]}]
    set eta [expr {$shift / ($supply - $drain_low)}]
    set i0 [expr {10 ** ($intercept + $slope * ($vth - $eta * $drain_low))}]
    return [dict create vth_v $vth s_v [expr {1.0 / $slope}] eta $eta i0_a $i0 squares $squares]
}

proc constants::extract {supply curves sizes} {
    variable devices
    set result [dict create supply_v $supply]
    foreach device $devices {
        set size [dict get $sizes $device]
        set found [device $device [dict get $curves $device/low] [dict get $curves $device/high] \
            [dict get $size width] [dict get $size length] [dict get $size fingers] $supply]
        dict for {name value} [dict merge $size $found] {
            dict set result ${device}_$name $value
        }
    }
    return $result
}

proc constants::corner_deck {deck corner models} {
    return [spice::corner_deck $deck $corner $models constants]
}

proc constants::run {deck corner models folder} {
    variable init
    set sizes [sizes [spice::read_text $deck] $deck]
    file delete -force $folder
    set output [spice::run_apart $folder [corner_deck $deck $corner $models] $init]
    set f [open $folder/run.out w]
    puts $f $output
    close $f
    lassign [parse $output $corner] supply curves
    return [list [extract $supply $curves $sizes] [dict get $curves footer/on]]
}

# figures as `name = number`, then the footer's drain sweep with its gate at VDD
proc constants::format_result {command result on} {
    set lines [list "# $command"]
    foreach name [lsort [dict keys $result]] {
        lappend lines "$name = [dict get $result $name]"
    }
    foreach point $on {
        lappend lines "on_point [lindex $point 0] [lindex $point 1]"
    }
    return [join $lines "\n"]
}

proc constants::main {arguments} {
    set deck study/constants/nfet.sp
    set models {}
    set folder {}
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -deck - -models - -folder {
                if {[llength $arguments] == 0} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments [string range $word 1 end]]
            }
            -* {
                error "unknown option $word"
            }
            default {
                spice::corner_setting $word
                lappend corners $word
            }
        }
    }
    if {[llength $corners] != 1} {
        error "name exactly one corner"
    }
    set corner [lindex $corners 0]
    set models [spice::model_file $models]
    if {$folder eq ""} {
        set folder build/study/constants/$corner
    }
    lassign [run $deck $corner [file normalize $models] $folder] result on
    return [format_result "tclsh study/constants/constants.tcl $corner" $result $on]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $constants_root
    if {[catch {constants::main $argv} text]} {
        puts stderr "constants: $text"
        exit 1
    }
    puts $text
}
