source tests/lib/spice.tcl
source tests/lib/extract.tcl

# footer figures that no sign-off check simulates again, at tt_085C_1v80, each against a second
# simulation: the footer bench against bare devices, and the Liberty switch figures against the bench

proc liberty_cell {path name} {
    set f [open $path r]
    set text [read $f]
    close $f
    set start [string first "  cell ($name) \{" $text]
    if {$start < 0} {
        error "$path has no cell $name"
    }
    set end [string first "\n  \}\n" $text $start]
    return [string range $text $start $end]
}

proc within {name value low high} {
    if {$value < $low || $value > $high} {
        error [format "%s is %.3g, outside %.3g to %.3g" $name $value $low $high]
    }
}

test footer_figures_by_second_simulation {
    set footers {foot_x2 foot_x4 foot_x8 foot_x16}
    set netlists [extract_cells build/tests/footer_hand_cells $footers]
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8"] \
        [lmap name $footers {string cat ".include " [file normalize $netlists/$name.spice]}]]
    set bench [spice::figures [spice::run build/tests/footer_hand [spice::wrap benches/footer.sp $header]] \
        {foot_x4_ron_ohm foot_x4_ioff_pa}]
    set devices [spice::figures [spice::run_file build/tests/footer_hand_devices benches/hand/footer_devices.sp] \
        {ron_ohm ioff_pa gate_cap_pf}]
    set ron [dict get $bench foot_x4_ron_ohm]
    set ioff [dict get $bench foot_x4_ioff_pa]

    # the layout's wiring only adds resistance and capacitance to the bare devices
    within "Ron over the bare devices'" [expr {$ron / [dict get $devices ron_ohm]}] 1.0 1.6
    within "Ioff over the bare devices'" [expr {$ioff / [dict get $devices ioff_pa]}] 0.8 1.25

    set cell [liberty_cell build/lib/deepfooter_tt_085C_1v80.lib foot_x4]
    if {![regexp {pin \(G\) \{[^\}]*?\n\s*capacitance : ([0-9.eE+-]+);} $cell -> cap]} {
        error "no capacitance of G"
    }
    within "G capacitance over the bare gates'" [expr {$cap / [dict get $devices gate_cap_pf]}] 1.0 1.5
    if {![regexp {when : "!G";\s*value : ([0-9.eE+-]+);} $cell -> leak_nw]} {
        error "no leakage when !G"
    }
    within "leakage when !G over VDD times the bench's Ioff" [expr {$leak_nw * 1e-9 / (1.8 * $ioff * 1e-12)}] 0.95 1.05
    if {![regexp {dc_current \([^)]*\) \{.*?values \(([^;]*)\);} $cell -> values]} {
        error "no dc_current table"
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    set on [string trim [lindex [split [string trim [lindex $rows end] \"] ,] 0]]
    within "dc_current at G high and VVSS 50 mV over 50 mV / Ron" [expr {$on * 1e-3 / (0.05 / $ron)}] 0.95 1.05
}
