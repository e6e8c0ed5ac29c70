source tests/lib/spice.tcl
source tests/lib/extract.tcl

set iso_figures {static_na peak_a_v}

proc iso_deck {base slope peak peak_at {stub iso_stub.sp}} {
    set header [list ".param vdd=1.8" ".param base=$base slope=$slope peak=$peak peak_at=$peak_at" \
        ".include [file normalize tests/cases/$stub]"]
    return [spice::wrap benches/iso.sp $header]
}

proc iso_on_stub {name base slope peak peak_at} {
    return [spice::figures [spice::run build/tests/$name [iso_deck $base $slope $peak $peak_at]] $::iso_figures]
}

proc iso_near {name expected actual} {
    if {abs($expected - $actual) > 1e-6 * max(1.0, abs($expected))} {
        error "$name read as $actual, expected $expected"
    }
}

# 1.01 and 0.99 nA over the whole sweep, about the limit of 1 nA
test iso_static_at_the_limit {
    foreach {name current} {iso_1p01na 1.01e-9 iso_0p99na 0.99e-9} {
        set f [iso_on_stub $name $current 0 0 0.9]
        set read [dict get $f static_na]
        iso_near $name [expr {$current * 1e9}] $read
        if {($read > 1.0) != ($current > 1e-9)} {
            error "$name: $read nA falls on the wrong side of the limit of 1 nA"
        }
    }
}

# the greatest current at the sweep's end, then at its start
test iso_greatest_either_end {
    set f [iso_on_stub iso_rising 2e-10 5e-10 0 0.9]
    iso_near "rising current" 1.1 [dict get $f static_na]
    iso_near "rising current's A" 1.8 [dict get $f peak_a_v]
    set f [iso_on_stub iso_falling 1.1e-9 -5e-10 0 0.9]
    iso_near "falling current" 1.1 [dict get $f static_na]
    iso_near "falling current's A" 0.0 [dict get $f peak_a_v]
}

# a crowbar peak 20 mV wide at half of VDD stands out of a floor of 10 pA
test iso_narrow_peak {
    set f [iso_on_stub iso_peak 1e-11 0 2e-9 0.9]
    iso_near "peak current" 2.01 [dict get $f static_na]
    iso_near "peak's A" 0.9 [dict get $f peak_a_v]
}

# a plain inverter in place of iso_x1 conducts from VPWR to VSS near VDD / 2
test iso_plain_inverter_fails {
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8" \
        ".include [file normalize tests/cases/iso_plain_inverter.sp]"]]
    set f [spice::figures [spice::run build/tests/iso_plain_inverter [spice::wrap benches/iso.sp $header]] \
        $::iso_figures]
    if {[dict get $f static_na] <= 1.0} {
        error "a plain inverter draws [dict get $f static_na] nA, within the limit of 1 nA"
    }
    set at [dict get $f peak_a_v]
    if {$at < 0.3 || $at > 1.5} {
        error "a plain inverter's crowbar peak is at A = $at V, not between its thresholds"
    }
}

test iso_missing_cell {
    refuses "*unknown subckt*iso_x1*" {spice::run build/tests/iso_missing [iso_deck 0 0 0 0.9 iso_stub_without_iso.sp]}
}

# the bench's own output with one figure dropped, garbled or printed twice
test iso_figures_missing_or_garbled {
    set output [spice::run build/tests/iso_output [iso_deck 1e-11 0 0 0.9]]
    spice::figures $output $::iso_figures
    set kept [join [lsearch -all -inline -not -regexp [split $output "\n"] {^\s*static_na\s*=}] "\n"]
    refuses "*figure static_na not printed*" {spice::figures $kept $::iso_figures}
    foreach value {nan -inf 1.0e {}} {
        set garbled [regsub -line {^(\s*static_na\s*=).*$} $output "\\1 $value"]
        refuses "*figure static_na is '$value', not a number*" {spice::figures $garbled $::iso_figures}
    }
    refuses "*figure static_na printed twice*" {spice::figures "$output\nstatic_na = 0" $::iso_figures}
}

# the bench on the extracted iso_x1 at tt_085C_1v80 against its two off paths simulated bare:
# with A at VDD, E's nfet under A's on one, and the output pfet
test iso_static_by_hand {
    set netlists [extract_cells build/tests/iso_hand_cells iso_x1]
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8" \
        ".include [file normalize $netlists/iso_x1.spice]"]]
    set bench [spice::figures [spice::run build/tests/iso_hand [spice::wrap benches/iso.sp $header]] \
        $::iso_figures]
    set devices [spice::figures [spice::run_file build/tests/iso_hand_devices benches/hand/iso_devices.sp] \
        {stack_pa pullup_pa}]
    iso_near "the largest current's A" 1.8 [dict get $bench peak_a_v]
    set sum [expr {([dict get $devices stack_pa] + [dict get $devices pullup_pa]) / 1000.0}]
    set ratio [expr {[dict get $bench static_na] / $sum}]
    if {$ratio < 0.8 || $ratio > 1.25} {
        error [format "bench %.4g nA over the bare devices' %.4g nA is %.3f, outside 0.8 to 1.25" \
            [dict get $bench static_na] $sum $ratio]
    }
}
