source gen/template.tcl

test template_contact_row_sound {
    equal {} [template::check_contact_row [template::contact_clearances]]
}

test template_contact_row_values {
    set c [template::contact_clearances]
    foreach {key value} {ndiff 0.265 pdiff 0.24 psdm 0.115} {
        if {abs([dict get $c $key] - $value) > 1e-9} {
            error "$key is [dict get $c $key], expected $value"
        }
    }
}

# each distance at its limit passes and 5 nm under it fails
foreach {key limit} {ndiff 0.19 pdiff 0.235 psdm 0.11} {
    test template_contact_row_${key}_at_limit [list apply {{key limit} {
        set c [dict create ndiff 0.19 pdiff 0.235 psdm 0.11]
        dict set c $key $limit
        equal {} [template::check_contact_row $c]
    }} $key $limit]
    test template_contact_row_${key}_past_limit [list apply {{key limit} {
        set c [dict create ndiff 0.19 pdiff 0.235 psdm 0.11]
        dict set c $key [expr {$limit - 0.005}]
        set errors [template::check_contact_row $c]
        if {[llength $errors] != 1 || ![string match "*from $key*" [lindex $errors 0]]} {
            error "expected one error on $key, got '$errors'"
        }
    }} $key $limit]
}

test template_contact_row_missing {
    set errors [template::check_contact_row [dict create ndiff 0.3 pdiff 0.3]]
    if {![string match "*no distance to psdm*" $errors]} {
        error "missing distance not reported: '$errors'"
    }
}

test template_contact_row_garbled {
    set errors [template::check_contact_row [dict create ndiff 0.3 pdiff x0.3 psdm 0.3]]
    if {![string match "*pdiff 'x0.3' is not a number*" $errors]} {
        error "garbled distance not reported: '$errors'"
    }
}

test template_moved_contact_row_fails {
    set saved $template::contact_row_y
    set template::contact_row_y [expr {$saved - 0.08}]
    set errors [template::check_contact_row [template::contact_clearances]]
    set template::contact_row_y $saved
    if {![string match "*from ndiff*" $errors]} {
        error "contact row 0.08 um lower not refused: '$errors'"
    }
}

test template_gap_between_taps {
    equal 59 [template::sites_between_taps]
}
