source gen/template.tcl
source gen/route.tcl
source gen/devices.tcl
source gen/cells/foot.tcl

proc foot {fingers w l} {
    return [cells::foot_check [dict create fingers $fingers w $w l $l]]
}

test foot_fingers_0_refused {
    refuses "*fingers 0 is below 1*" {foot 0 1.50 0.15}
}
test foot_fingers_1_accepted {
    equal {1 1.50 0.15} [foot 1 1.50 0.15]
}
test foot_w_below_min_refused {
    refuses "*W 0.41 um is below 0.42*" {foot 4 0.41 0.15}
}
test foot_w_at_min_accepted {
    foot 4 0.42 0.15
}
test foot_w_interleaved_limit {
    foot 4 1.50 0.15
    foot 4 1.50 0.25
    refuses "*W 1.51 um is above 1.50 um*" {foot 4 1.51 0.15}
    refuses "*W 1.51 um is above 1.50 um*" {foot 4 1.51 0.25}
}
test foot_w_single_finger_limit {
    foot 1 1.75 0.15
    refuses "*W 1.76 um is above 1.75 um*" {foot 1 1.76 0.15}
}
test foot_w_long_gate_limit {
    foot 4 1.75 0.26
    refuses "*W 1.76 um is above 1.75 um*" {foot 4 1.76 0.26}
}
test foot_l_below_min_refused {
    refuses "*L 0.149 um is below 0.15*" {foot 4 1.50 0.149}
}
test foot_l_at_min_accepted {
    foot 4 1.50 0.15
}
test foot_l_max_limit {
    foot 4 1.50 1.00
    refuses "*L 1.01 um is above 1.00 um*" {foot 4 1.50 1.01}
}
test foot_off_grid_refused {
    refuses "*W 1.005 um is not a multiple of 0.01*" {foot 4 1.005 0.15}
    refuses "*L 0.155 um is not a multiple of 0.01*" {foot 4 1.50 0.155}
}

# the widest footer fits the gap between taps and one finger more does not
test foot_width_limit {
    set gap [template::sites_between_taps]
    set fingers 1
    while {[cells::foot_sites [expr {$fingers + 1}] 0.15] <= $gap} {
        incr fingers
    }
    equal $gap [cells::foot_sites $fingers 0.15]
    foot $fingers 1.50 0.15
    set wider [expr {$fingers + 1}]
    equal [expr {$gap + 1}] [cells::foot_sites $wider 0.15]
    refuses "*is 60 sites wide, more than the 59 sites between taps*" [list foot $wider 1.50 0.15]
}

# the message names the most fingers that fit, as in the template's table of widths
test foot_width_message_names_the_most_fingers {
    refuses "*55 fingers is 60 sites wide*; at most 54 fingers fit at L 0.15 um" {foot 55 1.50 0.15}
    refuses "*21 fingers is 61 sites wide*; at most 20 fingers fit at L 1.00 um" {foot 21 0.44 1.00}
    foot 54 1.50 0.15
    foot 20 0.44 1.00
    equal {54 47 33 20} [lmap l {0.15 0.26 0.50 1.00} {cells::foot_most_fingers $l}]
}

test foot_sites_of_the_set {
    equal 4 [cells::foot_sites 2 0.15]
    equal 7 [cells::foot_sites 4 0.15]
    equal 11 [cells::foot_sites 8 0.15]
    equal 19 [cells::foot_sites 16 0.15]
}

# the width rule in whole nm: the half gate h is L / 2 for one finger, and for more the larger of
# L and 185 halved and rounded up to 5 nm; the pitch is 2 h + 290, the span 2 h + 520 + (N - 1)
# pitches, and the cell is 1 + ceil((span + 160) / 460) sites wide
proc foot_width_nm {fingers l} {
    if {$fingers > 1} {
        set half [expr {5 * ((max($l, 185) + 9) / 10)}]
    } else {
        set half [expr {$l / 2}]
    }
    set pitch [expr {2 * $half + 290}]
    set span [expr {2 * $half + 520 + ($fingers - 1) * $pitch}]
    set sites [expr {1 + ($span + 160 + 459) / 460}]
    return [list $pitch $span $sites]
}

proc nm {um} {
    return [expr {int(round($um * 1000))}]
}

test foot_width_rule_over_every_length {
    set checked 0
    for {set fingers 1} {$fingers <= 60} {incr fingers} {
        for {set l 150} {$l <= 1000} {incr l 10} {
            set um [format %.2f [expr {$l / 1000.0}]]
            lassign [foot_width_nm $fingers $l] pitch span sites
            set rule [list [nm [cells::foot_pitch $fingers $um]] [nm [cells::foot_span $fingers $um]] \
                [cells::foot_sites $fingers $um]]
            if {$rule ne [list $pitch $span $sites]} {
                error "$fingers fingers at L $um: rule gave $rule, expected $pitch $span $sites"
            }
            incr checked
        }
    }
    equal 5160 $checked
}

test foot_width_rule_at_the_stretch {
    equal {480 1190 4} [foot_width_nm 2 150]
    equal {480 1190 4} [foot_width_nm 2 190]
    equal {490 1210 4} [foot_width_nm 2 200]
    equal {440 670 3} [foot_width_nm 1 150]
    equal {1290 19580 44} [foot_width_nm 15 1000]
}

# at L 1.00 um the pitch is 1.29 um, and 20 fingers are the most that fit between taps
test foot_width_limit_at_long_length {
    equal 44 [cells::foot_sites 15 1.00]
    equal 58 [cells::foot_sites 20 1.00]
    foot 20 0.44 1.00
    refuses "*21 fingers is 61 sites wide, more than the 59 sites between taps*" {foot 21 0.44 1.00}
    refuses "*30 fingers is 86 sites wide*" {foot 30 0.44 1.00}
}

test foot_missing_parameter_refused {
    refuses "*parameter l is missing*" {cells::foot_check [dict create fingers 4 w 1.50]}
}
test foot_garbled_parameters_refused {
    refuses "*fingers '4x' is not a whole number*" {foot 4x 1.50 0.15}
    refuses "*W 'abc' is not a number*" {foot 4 abc 0.15}
    refuses "*L '' is not a number*" {foot 4 1.50 {}}
    refuses "*fingers '010' starts with 0; write 10*" {foot 010 1.50 0.15}
    refuses "*W 'nan' is not a number*" {foot 4 nan 0.15}
}

# npc bands for one upper contact over a folded diffusion of width w, and a lower one below it
proc npc_for {w {lower 1}} {
    set y [expr {$template::nmos_bottom_folded + $w + 0.19}]
    set top [list [list 1.37 $y 1.54 [expr {$y + 0.17}]]]
    set bottom {}
    if {$lower} {
        set bottom [list {0.89 0.19 1.06 0.36}]
    }
    set bands {}
    foreach band [cells::foot_npc $top $bottom] {
        lappend bands [lmap value $band {format %.3f $value}]
    }
    return $bands
}

test foot_npc_joins_the_band_within_spacing {
    equal {{0.000 0.460}} [npc_for 0.93]
    equal {{0.000 0.460} {1.580 2.215}} [npc_for 0.94]
    equal {{0.000 0.460} {1.840 2.215}} [npc_for 1.20]
    equal {{0.000 0.460}} [npc_for 1.21]
}

test foot_npc_of_upper_contacts_alone {
    equal {{1.640 2.215}} [npc_for 1.00 0]
    equal {} [cells::foot_npc {{0.52 2.24 0.69 2.41}} {}]
}

test foot_npc_garbled_contact_refused {
    refuses "*non-numeric*" {cells::foot_npc {{0.52 low 0.69 2.41}} {}}
}

# magic saves a device at 10 nm or 5 nm units, with a magscale line for the latter
test foot_device_read_at_either_scale {
    set lambda [devices::read_mag tests/cases/device_lambda.mag]
    set half [devices::read_mag tests/cases/device_half_lambda.mag]
    equal {{-0.5 -0.45 0.5 0.14}} [dict get $lambda nmos]
    equal [dict get $lambda nmos] [dict get $half nmos]
    equal [dict get $lambda ndiffc] [dict get $half ndiffc]
}

test foot_device_garbled_scale_refused {
    refuses "*unreadable scale 'magscale 1 two'*" {devices::read_mag tests/cases/device_garbled_scale.mag}
}

test foot_device_missing_file_refused {
    refuses "*no such file*" {devices::read_mag tests/cases/device_none.mag}
}
