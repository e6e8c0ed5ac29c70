source tests/lib/spice.tcl
source tests/lib/extract.tcl

# inv_x1's rise_power and fall_power at tt_085C_1v80, each edge against a second simulation

namespace eval energy {
    # 3 % of the fall's 0.001 pJ. The characteriser's 10 ps step leaves its table within 0.00001 pJ
    # of the deck's 1 ps step, and a static power sampled on the supply current's ringing put
    # the fall 0.00008 pJ low.
    variable tolerance 0.00003
}

proc energy::read_text {path} {
    if {![file exists $path]} {
        error "no Liberty file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# body of the group whose brace is the first after index start
proc energy::group_body {text start what} {
    set open [string first "\{" $text $start]
    if {$start < 0 || $open < 0} {
        error "no $what"
    }
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {
                incr depth
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$i - 1}]]
                }
            }
        }
    }
    error "$what is not closed"
}

# quoted rows of numbers; anything else between them is refused
proc energy::rows {text what} {
    set rest [string map {, "" \\ ""} [regsub -all {"[^"]*"} $text ""]]
    if {[string trim $rest] ne ""} {
        error "$what: stray text '[string trim $rest]'"
    }
    set rows {}
    foreach quoted [regexp -all -inline {"[^"]*"} $text] {
        set row {}
        foreach word [split [string trim $quoted \"] ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                error "$what: '$word' is not a number"
            }
            lappend row $word
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what: no values"
    }
    return $rows
}

proc energy::position {values value what} {
    set found [lsearch -exact -real $values $value]
    if {$found < 0} {
        error "$what ([join $values {, }]) has no $value"
    }
    return $found
}

# rise_power and fall_power of one arc at one input transition (ns) and load (pF), in pJ
proc energy::liberty_entry {path cell pin slew load} {
    set text [read_text $path]
    set cell_text [group_body $text [string first "cell ($cell)" $text] "cell $cell in $path"]

    set block {}
    set at 0
    while {[set at [string first "internal_power ()" $cell_text $at]] >= 0} {
        set body [group_body $cell_text $at "internal_power of $cell"]
        if {[regexp "\\mrelated_pin\\s*:\\s*\"?$pin\"?\\s*;" $body]} {
            set block $body
            break
        }
        incr at
    }
    if {$block eq {}} {
        error "$cell has no internal_power related to $pin"
    }

    set entry [dict create]
    foreach {edge group} {rise rise_power fall fall_power} {
        if {![regexp -indices "\\m$group \\((\\w+)\\)" $block -> name_at]} {
            error "$cell $pin has no $group"
        }
        set template [string range $block {*}$name_at]
        set table [group_body $block [lindex $name_at 1] "$group of $cell"]
        if {![regexp {values \(([^;]*)\);} $table -> values]} {
            error "$group of $cell has no values"
        }
        set rows [rows $values "$group of $cell"]

        set grid [group_body $text [string first "power_lut_template ($template)" $text] "template $template"]
        if {![regexp {index_1 \(([^;]*)\);} $grid -> index_1] || ![regexp {index_2 \(([^;]*)\);} $grid -> index_2]} {
            error "template $template has no index_1 or index_2"
        }
        set slews [lindex [rows $index_1 "index_1 of $template"] 0]
        set loads [lindex [rows $index_2 "index_2 of $template"] 0]
        if {[llength $rows] != [llength $slews]} {
            error "$group of $cell has [llength $rows] rows for [llength $slews] transitions"
        }
        foreach row $rows {
            if {[llength $row] != [llength $loads]} {
                error "$group of $cell has a row of [llength $row] values for [llength $loads] loads"
            }
        }
        set i [position $slews $slew "index_1 of $template"]
        set j [position $loads $load "index_2 of $template"]
        dict set entry $edge [lindex $rows $i $j]
    }
    return $entry
}

# each edge on its own; the figures go in the message either way
proc energy::compare {liberty deck tolerance} {
    set lines {}
    set misses {}
    foreach edge {rise fall} {
        set table [dict get $liberty $edge]
        set hand [dict get $deck $edge]
        if {![string is double -strict $table] || ![string is double -strict $hand]} {
            error "$edge: '$table' against '$hand' is not a pair of numbers"
        }
        set difference [expr {$table - $hand}]
        lappend lines [format "output %s: Liberty %.6f pJ, deck %.6f pJ, difference %+.6f pJ" \
            $edge $table $hand $difference]
        if {abs($difference) > $tolerance} {
            lappend misses "output $edge differs by more than $tolerance pJ"
        }
    }
    if {[llength $misses] > 0} {
        error "[join $misses {, }] ([join $lines {; }])"
    }
    return $lines
}

test energy_inv_x1_by_second_simulation {
    set netlists [extract_cells build/tests/energy_hand_cells inv_x1]
    set liberty [energy::liberty_entry build/lib/deepfooter_tt_085C_1v80.lib inv_x1 A 0.12 0.005]

    # the bench includes the build's netlist, which is swapped for the one just extracted
    set built [file normalize build/extracted/inv_x1.spice]
    set deck [spice::wrap benches/hand/inv_energy.sp {}]
    set at [string first $built $deck]
    if {$at < 0 || $at != [string last $built $deck]} {
        error "benches/hand/inv_energy.sp does not include $built once"
    }
    set deck [string map [list $built [file normalize $netlists/inv_x1.spice]] $deck]
    set figures [spice::figures [spice::run build/tests/energy_hand $deck] {rise_pj fall_pj load_pj}]
    set deck [dict create rise [dict get $figures rise_pj] fall [dict get $figures fall_pj]]

    # the load's energy from its own charge against the characteriser's CV2
    set formula [expr {0.005 * 1.8 * 1.8}]
    set load [dict get $figures load_pj]
    puts [format "  load: charge times VPWR %.6f pJ, CV2 %.6f pJ" $load $formula]
    if {abs($load - $formula) > 0.01 * $formula} {
        error "the load's energy is $load pJ, not within 1 % of $formula pJ"
    }

    foreach line [energy::compare $liberty $deck $::energy::tolerance] {
        puts "  $line"
    }
}

# the deck's figures, and the table's from make char at a 10 ps step
set energy_deck {rise 0.0068977 fall -0.00101608}
set energy_table {rise 0.0069041 fall -0.00100789}

proc energy::table_with {args} {
    return [dict merge $::energy_table $args]
}

test energy_compare_table_accepted {
    energy::compare $::energy_table $::energy_deck $::energy::tolerance
}

test energy_compare_exchanged_refused {
    refuses "output rise differs*output fall differs*" {
        energy::compare {rise -0.00100789 fall 0.0069041} $::energy_deck $::energy::tolerance
    }
}

# the load's CV2 taken off the fall instead of the rise, and half off each
test energy_compare_load_on_wrong_edge_refused {
    set cv2 [expr {0.005 * 1.8 * 1.8}]
    refuses "output rise differs*output fall differs*" {
        energy::compare [list rise [expr {0.0069041 + $cv2}] fall [expr {-0.00100789 - $cv2}]] \
            $::energy_deck $::energy::tolerance
    }
    refuses "output rise differs*output fall differs*" {
        energy::compare [list rise [expr {0.0069041 + $cv2 / 2}] fall [expr {-0.00100789 - $cv2 / 2}]] \
            $::energy_deck $::energy::tolerance
    }
}

# the fall as the characteriser took it with the static power sampled at one point
test energy_compare_sampled_static_refused {
    refuses "output fall differs*" {
        energy::compare [energy::table_with fall -0.00109686] $::energy_deck $::energy::tolerance
    }
}

test energy_compare_factor_of_two_refused {
    refuses "output fall differs*" {
        energy::compare [energy::table_with fall -0.00201578] $::energy_deck $::energy::tolerance
    }
    refuses "output fall differs*" {
        energy::compare [energy::table_with fall -0.000503945] $::energy_deck $::energy::tolerance
    }
    refuses "output rise differs*" {
        energy::compare [energy::table_with rise 0.0138082] $::energy_deck $::energy::tolerance
    }
}

# each edge just inside and just past the tolerance, above and below the deck
test energy_compare_just_past_tolerance {
    set tolerance $::energy::tolerance
    foreach edge {rise fall} {
        foreach sign {1 -1} {
            set inside [dict replace $::energy_deck $edge \
                [expr {[dict get $::energy_deck $edge] + $sign * ($tolerance - 1e-6)}]]
            energy::compare $inside $::energy_deck $tolerance
            set past [dict replace $::energy_deck $edge \
                [expr {[dict get $::energy_deck $edge] + $sign * ($tolerance + 1e-6)}]]
            refuses "*output $edge differs*" {energy::compare $past $::energy_deck $tolerance}
        }
    }
    refuses "*not a pair of numbers*" {energy::compare {rise {} fall 0} $::energy_deck $tolerance}
}

test energy_table_read {
    set entry [energy::liberty_entry tests/cases/energy_good.lib inv_x1 A 0.12 0.005]
    equal {rise 0.0069353 fall -0.00109686} $entry
}

foreach {name path pattern} {
    missing_file tests/cases/energy_nofile.lib "no Liberty file*"
    missing_table tests/cases/energy_no_fall.lib "*has no fall_power*"
    garbled_value tests/cases/energy_garbled.lib "*'-0.0007x366' is not a number*"
    short_row tests/cases/energy_short_row.lib "*a row of 2 values for 3 loads*"
    other_pin tests/cases/energy_other_pin.lib "*no internal_power related to A*"
} {
    test energy_table_${name}_refused [list refuses $pattern \
        [list energy::liberty_entry $path inv_x1 A 0.12 0.005]]
}

test energy_table_point_off_grid_refused {
    refuses "*has no 0.35*" {energy::liberty_entry tests/cases/energy_good.lib inv_x1 A 0.35 0.005}
    refuses "*no cell nand9*" {energy::liberty_entry tests/cases/energy_good.lib nand9 A 0.12 0.005}
}
