source tests/lib/spice.tcl

set modes_figures {vg_error_mv vg_error_00_mv vg_error_01_mv vg_error_10_mv vg_error_11_mv}

# modes bench on the stand-in cells, offsets in volts for codes 00, 01, 10 and 11
proc modes_on_stub {name offsets} {
    lassign $offsets o00 o01 o10 o11
    set header [list ".param vdd=1.8" \
        ".param offset_00=$o00 offset_01=$o01 offset_10=$o10 offset_11=$o11" \
        ".include [file normalize tests/cases/modes_stub.sp]"]
    set output [spice::run build/tests/$name [spice::wrap benches/modes.sp $header]]
    return [spice::figures $output $::modes_figures]
}

proc near {expected actual tolerance} {
    if {abs($expected - $actual) > $tolerance} {
        error "expected $expected, got $actual"
    }
}

test modes_worst_code_first {
    set f [modes_on_stub modes_first {0 3e-3 -1e-3 0}]
    near 3.0 [dict get $f vg_error_mv] 1e-6
    near 3.0 [dict get $f vg_error_01_mv] 1e-6
    near 1.0 [dict get $f vg_error_10_mv] 1e-6
}

test modes_worst_code_second {
    set f [modes_on_stub modes_second {0 1e-3 -3e-3 0}]
    near 3.0 [dict get $f vg_error_mv] 1e-6
    near 1.0 [dict get $f vg_error_01_mv] 1e-6
    near 3.0 [dict get $f vg_error_10_mv] 1e-6
}

test modes_worst_at_the_rails {
    set f [modes_on_stub modes_rails {2e-3 0 0 -4e-3}]
    near 4.0 [dict get $f vg_error_mv] 1e-6
    near 2.0 [dict get $f vg_error_00_mv] 1e-6
}

# a limit of 5 mV: an offset of 5.1 mV on one code must read above it
test modes_just_past_the_limit {
    set f [modes_on_stub modes_limit {0 0 5.1e-3 0}]
    if {[dict get $f vg_error_mv] <= 5.0} {
        error "an offset of 5.1 mV read as [dict get $f vg_error_mv] mV"
    }
}

test modes_figures_garbled_or_missing {
    refuses "*figure vg_error_mv is 'nan*', not a number*" {
        spice::figures "vg_error_mv = nan(0x1)\n" {vg_error_mv}
    }
    refuses "*figure vg_error_11_mv not printed*" {
        spice::figures "vg_error_mv = 1.0\n" {vg_error_mv vg_error_11_mv}
    }
}
