source tests/lib/spice.tcl

set footer_figures {foot_x2_ron_ohm foot_x4_ron_ohm foot_x8_ron_ohm foot_x16_ron_ohm ron_spread_pct
    foot_x2_ioff_pa foot_x4_ioff_pa foot_x8_ioff_pa foot_x16_ioff_pa ioff_spread_pct}

# footer bench on stand-in footers: Ron in ohm and Ioff in A of x2, x4, x8 and x16
proc footer_on_stub {name rons ioffs} {
    set params {}
    foreach n {2 4 8 16} ron $rons ioff $ioffs {
        lappend params "ron_x$n=$ron" "ioff_x$n=$ioff"
    }
    set header [list ".param vdd=1.8" ".param [join $params]" \
        ".include [file normalize tests/cases/footer_stub.sp]"]
    return [spice::figures [spice::run build/tests/$name [spice::wrap benches/footer.sp $header]] \
        $::footer_figures]
}

proc close_to {expected actual} {
    if {abs($expected - $actual) > 1e-6 * max(1.0, abs($expected))} {
        error "expected $expected, got $actual"
    }
}

# Ron times fingers 1000, 1000, 1000 and 1100 ohm, then 1100 first
test footer_ron_spread_either_order {
    set f [footer_on_stub footer_ron_last {500 250 125 68.75} {2e-11 4e-11 8e-11 1.6e-10}]
    close_to 10.0 [dict get $f ron_spread_pct]
    close_to 500 [dict get $f foot_x2_ron_ohm]
    set f [footer_on_stub footer_ron_first {550 250 125 62.5} {2e-11 4e-11 8e-11 1.6e-10}]
    close_to 10.0 [dict get $f ron_spread_pct]
    close_to 0.0 [dict get $f ioff_spread_pct]
}

# off-current per finger 10, 10, 10.5 and 10 pA, then a lower one first
test footer_ioff_spread_either_order {
    set f [footer_on_stub footer_ioff_high {500 250 125 62.5} {2e-11 4e-11 8.4e-11 1.6e-10}]
    close_to 5.0 [dict get $f ioff_spread_pct]
    close_to 84.0 [dict get $f foot_x8_ioff_pa]
    set f [footer_on_stub footer_ioff_low {500 250 125 62.5} {1.9e-11 4e-11 8e-11 1.6e-10}]
    close_to [expr {100 * (10.0 / 9.5 - 1)}] [dict get $f ioff_spread_pct]
}

# 10.1 % is past the limit of 10 %
test footer_spread_past_the_limit {
    set f [footer_on_stub footer_limit {500 250 125 68.8125} {2e-11 4e-11 8e-11 1.6e-10}]
    if {[dict get $f ron_spread_pct] <= 10.0} {
        error "a spread of 10.1 % read as [dict get $f ron_spread_pct]"
    }
}
