# footer switch: nfet_01v8 fingers between VVSS and VSS, gate G

namespace eval cells {
    variable foot_w_min 0.42
    variable foot_w_max_strapped 1.50
    variable foot_w_max 1.75
    variable foot_l_min 0.15
    variable foot_l_max 1.00
    # below this length gencell puts every other finger's poly contact under the diffusion
    variable foot_l_interleaved 0.26
}

proc cells::foot_interleaved {fingers l} {
    variable foot_l_interleaved
    return [expr {$fingers > 1 && $l < $foot_l_interleaved - 1e-9}]
}

proc cells::foot_w_limit {fingers l} {
    variable foot_w_max_strapped
    variable foot_w_max
    if {[foot_interleaved $fingers $l]} {
        return $foot_w_max_strapped
    }
    return $foot_w_max
}

proc cells::on_grid {value} {
    set steps [expr {$value / 0.01}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# refuse a footer that cannot be drawn; returns the parameters as numbers
proc cells::foot_check {params} {
    variable foot_w_min
    variable foot_l_min
    variable foot_l_max
    foreach key {fingers w l} {
        if {![dict exists $params $key]} {
            error "footer parameter $key is missing"
        }
    }
    set fingers [dict get $params fingers]
    set w [dict get $params w]
    set l [dict get $params l]
    if {![string is integer -strict $fingers]} {
        error "footer fingers '$fingers' is not a whole number"
    }
    foreach {key value} [list w $w l $l] {
        if {![string is double -strict $value]} {
            error "footer [string toupper $key] '$value' is not a number"
        }
    }
    if {$fingers < 1} {
        error "footer fingers $fingers is below 1"
    }
    if {$l < $foot_l_min - 1e-9} {
        error "footer L $l um is below $foot_l_min um"
    }
    if {$l > $foot_l_max + 1e-9} {
        error "footer L $l um is above $foot_l_max um"
    }
    if {$w < $foot_w_min - 1e-9} {
        error "footer W $w um is below $foot_w_min um"
    }
    set limit [foot_w_limit $fingers $l]
    if {$w > $limit + 1e-9} {
        error "footer W $w um is above $limit um for $fingers fingers at L $l um"
    }
    foreach {key value} [list w $w l $l] {
        if {![on_grid $value]} {
            error "footer [string toupper $key] $value um is not a multiple of 0.01 um"
        }
    }
    set gap [template::sites_between_taps]
    set sites [foot_sites $fingers $l]
    if {$sites > $gap} {
        error "footer of $fingers fingers is $sites sites wide, more than the $gap sites between taps"
    }
    return [list $fingers $w $l]
}

# gencell's half gate pitch: folded fingers are stretched to 0.185 um, on the 5 nm grid
proc cells::foot_half_gate {fingers l} {
    set half [expr {($fingers > 1 ? max($l, 0.185) : $l) / 2.0}]
    return [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
}

# sites of a footer, from the same arithmetic as its layout
proc cells::foot_sites {fingers l} {
    set half [foot_half_gate $fingers $l]
    # diffusion edge to the last contact column's right edge
    set last_right [expr {2 * $half + 0.52 + ($fingers - 1) * (2 * $half + 0.29)}]
    set join_x [foot_join_track [expr {$template::edge_diff + $last_right + 0.17 + 0.085}]]
    return [expr {int(ceil(($join_x + 0.085 + $template::edge_li) / $template::site_width - 1e-9))}]
}

# first pin track at or right of x
proc cells::foot_join_track {x} {
    set j [expr {int(ceil(($x - $template::pin_offset) / $template::site_width - 1e-9))}]
    return [template::pin_track $j]
}

proc cells::foot {params} {
    lassign [foot_check $params] fingers w l
    set sites [foot_sites $fingers $l]

    set interleaved [foot_interleaved $fingers $l]
    if {$interleaved} {
        set dev [devices::make nfet $w $l $fingers]
    } else {
        set dev [devices::make nfet $w $l $fingers topc 1 botc 0]
    }

    # place the diffusion so that the gate join column lands on a pin track
    set last [lindex [dict get $dev contacts] end]
    lassign [dict get $dev diff] ox1
    set last_right [expr {[lindex $last 2] - $ox1}]
    set join_x [foot_join_track [expr {$template::edge_diff + $last_right + 0.17 + 0.085}]]
    set diff_x [expr {$join_x - 0.085 - 0.17 - $last_right}]
    if {$interleaved} {
        set diff_y $template::nmos_bottom_folded
    } else {
        set diff_y [expr {$template::nmos_top - $w}]
    }
    set width_sites [expr {int(ceil(($join_x + 0.085 + $template::edge_li) / $template::site_width - 1e-9))}]
    if {$width_sites != $sites} {
        error "footer layout is $width_sites sites wide, its size rule gave $sites"
    }

    frame::draw $sites
    frame::body_labels $sites
    set dev [devices::place $dev $diff_x $diff_y]
    lassign [dict get $dev diff] - dy1 - dy2

    # VSS takes the even columns, the outer ones included, and VVSS the odd ones between them,
    # so that every finger of an even count carries half of one VVSS junction whatever the
    # drive, and the off-current per finger does not grow as the drive shrinks

    # VSS: met1 from each column down to the rail
    foreach column [devices::columns $dev even] {
        lassign $column x1 y1 x2 y2
        route::mcon $x1 $y1 $x2 $y2
        route::m1 [expr {$x1 - 0.03}] 0 [expr {$x2 + 0.03}] $y1
    }

    # VVSS: two via1 cuts on each column onto a widened band
    set low [expr {$template::vvss_y - 0.29}]
    set high [expr {$template::vvss_y + 0.29}]
    set rail_clear [expr {$template::rail_width / 2.0 + 0.14 + 0.06}]
    set band {}
    foreach column [devices::columns $dev odd] {
        lassign $column x1 y1 x2 y2
        set y1 [expr {max($y1, $rail_clear)}]
        if {$y2 - $y1 < 0.17} {
            error "footer VVSS column is too short for an mcon above the VSS rail"
        }
        route::mcon $x1 $y1 $x2 $y2
        set cx [expr {($x1 + $x2) / 2.0}]
        route::via1 $cx $template::vvss_y [expr {$high - $low}]
        route::m1 [expr {$cx - 0.13}] [expr {min($y1 - 0.06, $low - 0.03)}] \
            [expr {$cx + 0.13}] [expr {max($y2 + 0.06, $high + 0.03)}]
        lappend band $cx
    }
    set bx1 [expr {[lindex $band 0] - 0.16}]
    set bx2 [expr {[lindex $band end] + 0.16}]
    route::m2 $bx1 $low $bx2 $high

    # gate straps through the top and bottom contacts, joined on the pin track
    set top {}
    set bottom {}
    foreach pad [dict get $dev pads] {
        if {[devices::centre_y $pad] > $dy2} {
            lappend top $pad
        } else {
            lappend bottom $pad
        }
    }
    set jx1 [expr {$join_x - 0.085}]
    set jx2 [expr {$join_x + 0.085}]
    set ylo [cells::foot_strap $top $jx2]
    set yhi [lindex [lindex $top 0] 3]
    if {[llength $bottom] > 0} {
        set ylo [cells::foot_strap $bottom $jx2]
    }
    route::li $jx1 $ylo $jx2 $yhi
    route::pin G locali $jx1 $ylo $jx2 $yhi input signal

    # NPC of the contacts under the diffusion reaches the cell's bottom edge, so that it
    # merges with a flipped footer's below instead of standing 0.18 um from it
    if {[llength $bottom] > 0} {
        frame::npc_bands $sites [list [list 0 [expr {$dy1 - 0.09}]]]
    }
    frame::order_ports {G VPWR VSS VVSS}
    return $sites
}

# li1 strap along one row of gate contacts, out to x2; returns its bottom
proc cells::foot_strap {pads x2} {
    lassign [lindex $pads 0] x1 y1 - y2
    route::li [expr {$x1 - 0.08}] $y1 $x2 $y2
    return $y1
}
