source tests/lib/spice.tcl
source tests/lib/extract.tcl

# footer gate edges of the vgedge bench against the row's gate charge over the mean current of
# the driving path, at tt_085C_1v80

# capacitance in fF of every capacitor of an extracted netlist with one end on net, or on a piece of it
proc wiring_ff {text net} {
    set total 0.0
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp {^[Cc]\S*\s} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "unread capacitor line '$line'"
        }
        lassign $line name first second value
        if {![string is double -strict $value]} {
            error "capacitor $name is '$value', not a number"
        }
        foreach node [list $first $second] {
            if {$node eq $net || [string match "${net}__*" $node]} {
                set total [expr {$total + $value * 1e15}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "no capacitor on $net"
    }
    return $total
}

test vgedge_wiring_sum {
    set text "X0 d G s b nfet w=1\nCw0 G__a VSS 1e-15\nCw1 VSS G 2e-15\nCw2 VVSS VSS 4e-15\nRw0 G G__a 10\n"
    if {abs([wiring_ff $text G] - 3.0) > 1e-9} {
        error "summed [wiring_ff $text G] fF, expected 3"
    }
    refuses "*no capacitor on G*" {wiring_ff "Cw0 VVSS VSS 1e-15\n" G}
    refuses "*capacitor Cw0 is '1f*', not a number*" {wiring_ff "Cw0 G VSS 1f?\n" G}
    refuses "*unread capacitor line*" {wiring_ff "Cw0 G VSS\n" G}
}

test vgedge_edges_by_hand {
    set footers {foot_x16 foot_x8 foot_x4 foot_x2}
    set netlists [extract_cells build/tests/vgedge_hand_cells [linsert $footers 0 modesel4]]
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8"] \
        [lmap name [linsert $footers 0 modesel4] {string cat ".include " [file normalize $netlists/$name.spice]}]]
    set bench [spice::figures [spice::run build/tests/vgedge_hand [spice::wrap benches/vgedge.sp $header]] \
        {vg_rise_ns vg_fall_ns}]
    set devices [spice::figures [spice::run build/tests/vgedge_hand_devices [spice::wrap benches/hand/vgedge_charge.sp {}]] \
        {row_charge_rise_fc row_charge_fall_fc rise_current_ua fall_current_ua}]

    # the row's gate wiring over the window of 0.6 VDD is added to the bare gates' charge
    set wiring 0.0
    foreach name $footers {
        set f [open $netlists/$name.spice r]
        set wiring [expr {$wiring + [wiring_ff [read $f] G]}]
        close $f
    }
    set wiring_fc [expr {$wiring * 0.6 * 1.8}]
    puts [format "  gate wiring of the row: %.2f fF, %.1f fC over the window" $wiring $wiring_fc]

    # the calculation leaves out modesel4's own VG node and the wiring's resistance, which only slow
    # the bench, so the bench may be up to a third slower and no more than a tenth faster
    foreach edge {rise fall} {
        set charge [expr {[dict get $devices row_charge_${edge}_fc] + $wiring_fc}]
        set by_hand [expr {$charge / [dict get $devices ${edge}_current_ua]}]
        set measured [dict get $bench vg_${edge}_ns]
        set ratio [expr {$measured / $by_hand}]
        puts [format "  VG %s: bench %.3f ns, %.1f fC / %.1f uA = %.3f ns, ratio %.2f" $edge $measured \
            $charge [dict get $devices ${edge}_current_ua] $by_hand $ratio]
        if {$ratio < 0.9 || $ratio > 1.33} {
            error "VG $edge: bench and hand calculation differ by a factor of [format %.2f $ratio]"
        }
    }
}
