# footer switch: nfet_01v8 fingers between VVSS and VSS, gate G

source [file join [file dirname [file dirname [file normalize [info script]]]] foot_limits.tcl]

namespace eval cells {}

proc cells::foot_interleaved {fingers l} {
    return [expr {$fingers > 1 && $l < $footer::l_interleaved - 1e-9}]
}

proc cells::foot_w_limit {fingers l} {
    if {[foot_interleaved $fingers $l]} {
        return $footer::w_max_folded
    }
    return $footer::w_max
}

proc cells::on_grid {value} {
    set steps [expr {$value / $footer::grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# parameter check, returns fingers, W and L
proc cells::foot_check {params} {
    foreach key {fingers w l} {
        if {![dict exists $params $key]} {
            error "footer parameter $key is missing"
        }
    }
    set fingers [dict get $params fingers]
    set w [dict get $params w]
    set l [dict get $params l]
    set problem [footer::fingers_problem $fingers]
    if {$problem ne ""} {
        error "footer $problem"
    }

    # plain decimals only, because tcl also reads nan as a number
    foreach {key value} [list w $w l $l] {
        if {![regexp {^((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]} {
            error "footer [string toupper $key] '$value' is not a number"
        }
    }

    # limits
    if {$l < $footer::l_min - 1e-9} {
        error "footer L $l um is below $footer::l_min um"
    }
    if {$l > $footer::l_max + 1e-9} {
        error "footer L $l um is above $footer::l_max um"
    }
    if {$w < $footer::w_min - 1e-9} {
        error "footer W $w um is below $footer::w_min um"
    }
    set limit [foot_w_limit $fingers $l]
    if {$w > $limit + 1e-9} {
        error "footer W $w um is above $limit um for $fingers fingers at L $l um"
    }
    foreach {key value} [list w $w l $l] {
        if {![on_grid $value]} {
            error "footer [string toupper $key] $value um is not a multiple of $footer::grid um"
        }
    }

    # width between taps
    set gap [template::sites_between_taps]
    set sites [foot_sites $fingers $l]
    if {$sites > $gap} {
        error "footer of $fingers fingers is $sites sites wide, more than the $gap sites between taps;\
            at most [foot_most_fingers $l] fingers fit at L $l um"
    }
    return [list $fingers $w $l]
}

# the most fingers at length l that fit between taps
proc cells::foot_most_fingers {l} {
    set gap [template::sites_between_taps]
    set fingers 0
    while {[foot_sites [expr {$fingers + 1}] $l] <= $gap} {
        incr fingers
    }
    return $fingers
}

# gencell stretches the fingers of a folded device to 0.185 um and rounds their half pitch up
# to the 5 nm grid
proc cells::foot_half_gate {fingers l} {
    set half [expr {($fingers > 1 ? max($l, 0.185) : $l) / 2.0}]
    return [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
}

# a finger spans 2 h + 0.58 um between its contacts' outer diffusion edges, and neighbours share
# a contact column of 0.17 um with 0.06 um of diffusion either side
proc cells::foot_pitch {fingers l} {
    return [expr {2 * [foot_half_gate $fingers $l] + 0.29}]
}

# from the diffusion's left edge to the right edge of the last diffusion contact
proc cells::foot_span {fingers l} {
    set half [foot_half_gate $fingers $l]
    return [expr {2 * $half + 0.52 + ($fingers - 1) * [foot_pitch $fingers $l]}]
}

# width in sites, by the layout's arithmetic
proc cells::foot_sites {fingers l} {
    set join_x [foot_join_track [expr {$template::edge_diff + [foot_span $fingers $l] + 0.17 + 0.085}]]
    return [expr {int(ceil(($join_x + 0.085 + $template::edge_li) / $template::site_width - 1e-9))}]
}

# first pin track at or right of x
proc cells::foot_join_track {x} {
    set track [expr {int(ceil(($x - $template::pin_offset) / $template::site_width - 1e-9))}]
    return [template::pin_track $track]
}

proc cells::foot {params} {
    lassign [foot_check $params] fingers w l
    set sites [foot_sites $fingers $l]

    set interleaved [foot_interleaved $fingers $l]
    if {$interleaved} {
        set device [devices::make nfet $w $l $fingers]
    } else {
        set device [devices::make nfet $w $l $fingers topc 1 botc 0]
    }

    # gate join column on a pin track
    set last [lindex [dict get $device contacts] end]
    lassign [dict get $device diff] diff_left
    set last_right [expr {[lindex $last 2] - $diff_left}]
    set span [foot_span $fingers $l]
    if {abs($last_right - $span) > 1e-6} {
        error [format "footer layout spans %.3f um to its last contact, its size rule gave %.3f um" \
            $last_right $span]
    }
    set join_x [foot_join_track [expr {$template::edge_diff + $last_right + 0.17 + 0.085}]]
    set diff_x [expr {$join_x - 0.085 - 0.17 - $last_right}]
    if {$interleaved} {
        set diff_y $template::nmos_bottom_folded
    } else {
        set diff_y [expr {$template::nmos_top - $w}]
    }

    frame::draw $sites
    frame::body_labels $sites
    set device [devices::place $device $diff_x $diff_y]
    lassign [dict get $device diff] - diff_bottom - diff_top

    # VSS takes the outer columns and every other one between, so that each finger of an
    # even count carries half of one VVSS junction and the off-current per finger does not
    # grow as the drive shrinks

    # VSS columns to the rail
    foreach column [devices::columns $device even] {
        lassign $column x1 y1 x2 y2
        route::mcon $x1 $y1 $x2 $y2
        route::m1 [expr {$x1 - 0.03}] 0 [expr {$x2 + 0.03}] $y1
    }

    # VVSS columns onto a widened met2 band
    set low [expr {$template::vvss_y - 0.29}]
    set high [expr {$template::vvss_y + 0.29}]
    set rail_clear [expr {$template::rail_width / 2.0 + 0.14 + 0.06}]
    set band {}
    foreach column [devices::columns $device odd] {
        lassign $column x1 y1 x2 y2
        set y1 [expr {max($y1, $rail_clear)}]
        if {$y2 - $y1 < 0.17} {
            error "footer VVSS column is too short for an mcon above the VSS rail"
        }
        route::mcon $x1 $y1 $x2 $y2
        set centre [expr {($x1 + $x2) / 2.0}]
        route::via1 $centre $template::vvss_y [expr {$high - $low}]
        route::m1 [expr {$centre - 0.13}] [expr {min($y1 - 0.06, $low - 0.03)}] \
            [expr {$centre + 0.13}] [expr {max($y2 + 0.06, $high + 0.03)}]
        lappend band $centre
    }
    set band_left [expr {[lindex $band 0] - 0.16}]
    set band_right [expr {[lindex $band end] + 0.16}]
    route::m2 $band_left $low $band_right $high

    # gate straps and G pin
    set top {}
    set bottom {}
    foreach pad [dict get $device pads] {
        if {[devices::centre_y $pad] > $diff_top} {
            lappend top $pad
        } else {
            lappend bottom $pad
        }
    }
    set join_left [expr {$join_x - 0.085}]
    set join_right [expr {$join_x + 0.085}]
    set pin_bottom [cells::foot_strap $top $join_right]
    set pin_top [lindex [lindex $top 0] 3]
    if {[llength $bottom] > 0} {
        set pin_bottom [cells::foot_strap $bottom $join_right]
    }
    route::li $join_left $pin_bottom $join_right $pin_top
    route::pin G locali $join_left $pin_bottom $join_right $pin_top input signal

    frame::npc_bands $sites [foot_npc $top $bottom]
    frame::order_ports {G VPWR VSS VVSS}
    return $sites
}

# extra npc bands, as y ranges, for rows of upper and lower gate contacts
proc cells::foot_npc {top bottom} {
    set bands {}

    # the lower contacts' npc runs down to the cell's bottom edge, to merge with a flipped
    # footer's below instead of standing 0.18 um from it
    if {[llength $bottom] > 0} {
        lassign [foot_contact_npc $bottom] - high
        lappend bands [list 0 $high]
    }

    # the upper contacts' npc is joined to the contact row's band when it would stand closer
    # to it than the spacing rule, which a folded footer of W 0.94 to 1.20 um does
    if {[llength $top] > 0} {
        lassign [foot_contact_npc $top] low high
        set gap [expr {$template::npc_bottom - $high}]
        if {$gap > 1e-9 && $gap < $template::npc_spacing - 1e-9} {
            lappend bands [list $low $template::npc_bottom]
        }
    }
    return $bands
}

# bottom and top of the npc around a row of gate contacts
proc cells::foot_contact_npc {pads} {
    set low {}
    set high {}
    foreach pad $pads {
        lassign $pad - y1 - y2
        lappend low [expr {$y1 - $template::npc_over_licon}]
        lappend high [expr {$y2 + $template::npc_over_licon}]
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

# li1 strap along a row of gate contacts out to x2, returns its bottom
proc cells::foot_strap {pads x2} {
    lassign [lindex $pads 0] x1 y1 - y2
    route::li [expr {$x1 - 0.08}] $y1 $x2 $y2
    return $y1
}
