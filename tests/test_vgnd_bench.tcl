source tests/lib/spice.tcl

proc vgnd_on_stub {name top slope bump_at bump_v} {
    set header [list ".param vdd=1.8" ".param top=$top slope=$slope bump_at=$bump_at bump_v=$bump_v" \
        ".include [file normalize tests/cases/vgnd_stub.sp]"]
    return [spice::figures [spice::run build/tests/$name [spice::wrap benches/vgnd.sp $header]] \
        {rising_steps span_v gmin_shift_mv}]
}

test vgnd_falling_curve {
    set f [vgnd_on_stub vgnd_falling 0.6 0.3 2.0 0]
    equal 0 [format %.0f [dict get $f rising_steps]]
    if {abs([dict get $f span_v] - 0.54) > 1e-6} {
        error "span read as [dict get $f span_v], expected 0.54"
    }
    equal 0 [format %.0f [dict get $f gmin_shift_mv]]
}

# one step that rises by 11 uV counts, one that rises by 9 uV is solver noise
test vgnd_rise_just_past_the_limit {
    # a falling step is 0.3 V/V times 10 mV, so the bump must add 3 mV and 11 uV to rise by 11 uV
    set f [vgnd_on_stub vgnd_rise_11uv 0.6 0.3 0.905 0.003011]
    equal 1 [format %.0f [dict get $f rising_steps]]
    set f [vgnd_on_stub vgnd_rise_9uv 0.6 0.3 0.905 0.003009]
    equal 0 [format %.0f [dict get $f rising_steps]]
}

# the largest shift over the sweep, first at the sweep's start and then at its end
test vgnd_gmin_shift_either_end {
    set expected [expr {1000 * 0.6 * (1 / 1.001 - 1 / 1.01)}]
    foreach {name base slope} {vgnd_gmin_start 0.6 -0.3 vgnd_gmin_end 0.06 0.3} {
        set header [list ".param vdd=1.8" ".param base=$base slope=$slope" \
            ".include [file normalize tests/cases/vgnd_gmin_stub.sp]"]
        set f [spice::figures [spice::run build/tests/$name [spice::wrap benches/vgnd.sp $header]] \
            {rising_steps span_v gmin_shift_mv}]
        if {abs([dict get $f gmin_shift_mv] - $expected) > 0.01 * $expected} {
            error "$name: shift read as [dict get $f gmin_shift_mv] mV, expected $expected mV"
        }
    }
}

test vgnd_missing_cell {
    set header [list ".param vdd=1.8"]
    refuses "*ngspice*" {spice::run build/tests/vgnd_missing [spice::wrap benches/vgnd.sp $header]}
}
