source tests/lib/spice.tcl

# the mode leakage probe on the bias sweep's stand-in cells and models; an exit other than 0
# raises its output
proc leakage_probe {name levels args} {
    return [exec tclsh study/probes/mode_leakage.tcl -levels tests/cases/$levels \
        -models tests/cases/bias_stub_models.spice -folder build/tests/$name {*}$args 2>@1]
}

proc leakage_figure {output pattern} {
    if {![regexp $pattern $output -> value]} {
        error "no match of '$pattern' in:\n$output"
    }
    return $value
}

proc leakage_near {expected actual tolerance} {
    if {abs($expected - $actual) > $tolerance} {
        error "expected $expected, got $actual"
    }
}

# Steady VVSS is 1.8 / (1 + 10^(10 VG)) through 77 pA/V, and the footer is 1 mS above VDD/2, so
# a wake-up from 0.9 V is 77 ps ln(90) = 346.5 ps with either drive. Through the stand-in
# selector VG is x (1 - x) (V1 + V2) + x^2 VDD while both selects rise as x, which passes 50 %
# at x = 0.6810 and 90 % at x = 0.9440, 5.26 ps apart in a 20 ps edge.
test mode_leakage_on_stub {
    set output [leakage_probe mode_leakage_stub mode_leakage_levels.sp \
        -netlist tests/cases/bias_stub_cells.sp tt_085C_1v80]
    foreach {mode level} {Snore 0 Dream 0.1 Sleep 0.2} {
        set gain [expr {pow(10, 10 * $level)}]
        leakage_near [expr {138.6 * $gain / (1 + $gain)}] \
            [leakage_figure $output "$mode (\\S+) pA \\(VG [format %.3f $level] V\\)"] 0.06
    }
    leakage_near 138.6 [leakage_figure $output {Active (\S+) pA \(VG 1\.800 V\)}] 0.06
    leakage_near 0.3465 [leakage_figure $output {Snore: (\S+) ns with the gate stepped}] 0.002
    leakage_near 0.3465 [leakage_figure $output {, (\S+) ns through modesel4}] 0.002
    leakage_near 5.26 [leakage_figure $output {90 % in (\S+) ps}] 0.3
    equal 2 [llength [split $output "\n"]]
}

test mode_leakage_levels_refused {
    foreach {levels pattern} {
        no_such_levels.sp "*no file tests/cases/no_such_levels.sp*"
        mode_leakage_levels_twice.sp "*sets v2_level 2 times where exactly one is needed*"
        mode_leakage_levels_garbled.sp "*v1_level in tests/cases/mode_leakage_levels_garbled.sp is '0.1O', not a number*"
        mode_leakage_levels_swapped.sp "*sets V1 to 0.2 V and V2 to 0.1 V, where 0 < V1 < V2 is needed*"
    } {
        refuses $pattern {
            leakage_probe mode_leakage_levels $levels -netlist tests/cases/bias_stub_cells.sp tt_085C_1v80
        }
    }
}

test mode_leakage_cells_refused {
    refuses "*no netlist tests/cases/no_such_cells.sp*" {
        leakage_probe mode_leakage_cells mode_leakage_levels.sp -netlist tests/cases/no_such_cells.sp tt_085C_1v80
    }
    refuses "*ngspice*modesel4*" {
        leakage_probe mode_leakage_cells mode_leakage_levels.sp -netlist tests/cases/mode_leakage_no_selector.sp \
            tt_085C_1v80
    }
    refuses "*no model file tests/cases/no_such_models.spice*" {
        exec tclsh study/probes/mode_leakage.tcl -levels tests/cases/mode_leakage_levels.sp \
            -models tests/cases/no_such_models.spice -netlist tests/cases/bias_stub_cells.sp tt_085C_1v80 2>@1
    }
    refuses "*corner 'nokit' is not written as*" {
        leakage_probe mode_leakage_cells mode_leakage_levels.sp -netlist tests/cases/bias_stub_cells.sp nokit
    }
}

test mode_leakage_command_line {
    equal {{a 1 b {x y}} {tt_085C_1v80 ss_115C_1v60}} \
        [spice::command_line {tt_085C_1v80 -b x -a 1 ss_115C_1v60 -b y} {a 0 b {}} b]
    equal {{a 0 b {}} {}} [spice::command_line {} {a 0 b {}} b]
    refuses "unknown option -c" {spice::command_line {-c 1} {a 0}}
    refuses "-a needs a value" {spice::command_line {tt_085C_1v80 -a} {a 0}}
    refuses "corner 'nokit' is not written as*" {spice::command_line {nokit} {a 0}}
}
