source study/kit/compare.tcl
source tests/lib/extract.tcl

# the comparison with the kit's cells, on stand-in cells of closed-form figures and on the
# extracted cells for the hand check

namespace eval kit_test {
    variable models tests/cases/kit_stub_models.spice
    variable lef tests/cases/kit_stub.lef

    # each tag's stand-in: pull resistance at tt in ohm, input and own output capacitance in fF
    variable stubs {
        inv_x1   {10e3  2.0 1.0}
        inv_1    {12e3  2.2 1.2}
        buf_x4   {2e3   3.0 4.0}
        aobuf_x4 {2.2e3 3.3 4.4}
        buf_4    {2.4e3 3.6 4.8}
    }
    variable pull {tt_085C_1v80 1 ss_115C_1v60 1.5}
    variable switch_on 1
    variable output {}
}

proc kit_test::netlists {{swaps {}}} {
    set netlists [dict create]
    foreach tag [kit::tags] {
        dict set netlists [lindex [kit::cell_of $tag] 0] tests/cases/kit_stub_$tag.spice
    }
    return [dict merge $netlists $swaps]
}

proc kit_test::netlist_arguments {{swaps {}}} {
    set arguments {}
    dict for {cell path} [netlists $swaps] {
        lappend arguments -netlist $cell=$path
    }
    return $arguments
}

# the stand-ins' figures: an RC step on the output that the input's 50 % crossing starts, so
# the delay is RC ln 2 and the slew RC ln 4; the output rise draws (C_load + C_own) VDD^2 and
# the fall nothing; an off switch of 1e11 ohm leaks on an inverter with A low and on a buffer
# with A high, one of 2e11 ohm in the other state
proc kit_test::expected {corner tag} {
    variable stubs
    variable pull
    variable switch_on
    set vdd [lindex [spice::corner_setting $corner] 2]
    set inverts [lindex [kit::cell_of $tag] 2]
    set load [expr {$inverts ? 5.0 : 20.0}]
    lassign [dict get $stubs $tag] resistance cap own
    set resistance [expr {$resistance * [dict get $pull $corner] + $switch_on}]
    set tau_ps [expr {$resistance * ($load + $own) * 1e-3}]
    set energy [expr {($load + $own) * $vdd * $vdd}]
    set more [expr {$vdd * $vdd / 1e11 * 1e12}]
    set less [expr {$vdd * $vdd / 2e11 * 1e12}]
    return [dict create load $load cap $cap \
        delay_rise [expr {$tau_ps * log(2)}] delay_fall [expr {$tau_ps * log(2)}] \
        slew_rise [expr {$tau_ps * log(4)}] slew_fall [expr {$tau_ps * log(4)}] \
        energy_rise $energy energy_fall 0.0 energy_cycle $energy \
        leakage_low [expr {$inverts ? $more : $less}] leakage_high [expr {$inverts ? $less : $more}]]
}

# An ideal switch steps the supply current, and the trapezoidal integral of that step adds
# about 0.5 % to the stand-ins' energy, so energy is held to 1 %.
proc kit_test::tolerance {name value} {
    switch -glob -- $name {
        delay* - slew* {return 0.1}
        energy_fall {return 0.01}
        energy* {return [expr {0.01 * abs($value)}]}
        cap - load {return 0.001}
        leakage* {return 0.01}
    }
    error "no tolerance for $name"
}

proc kit_test::check_corner {corner results} {
    foreach tag [kit::tags] {
        dict for {name value} [expected $corner $tag] {
            set got [dict get $results $tag $name]
            if {abs($got - $value) > [tolerance $name $value]} {
                error [format "%s %s %s: %.4f where the stand-in gives %.4f" $corner $tag $name $got $value]
            }
        }
    }
}

# the stand-ins' ngspice output at tt_085C_1v80, run once
proc kit_test::stub_output {} {
    variable output
    variable models
    if {$output eq ""} {
        set swaps [dict create]
        dict for {cell path} [netlists] {
            dict set swaps $cell.spice $path
        }
        set deck [spice::corner_deck study/kit/kit.sp tt_085C_1v80 [file normalize $models] "kit stand-in" $swaps]
        set output [spice::run build/tests/kit_output $deck]
    }
    return $output
}

# the output with one printed figure replaced
proc kit_test::with {name value} {
    set output [stub_output]
    if {![regexp -line "^$name = (\\S+)\$" $output -> old]} {
        error "the stand-in's output prints no $name"
    }
    return [string map [list "$name = $old" "$name = $value"] $output]
}

proc kit_test::main {name corners {swaps {}}} {
    variable models
    variable lef
    set path build/tests/kit_$name.rst
    exec tclsh study/kit/compare.tcl -o $path -models $models -lef $lef -folder build/tests/kit_$name \
        {*}[netlist_arguments $swaps] {*}$corners 2>@1
    return [spice::read_text $path]
}

# rows of the list table of a title, below its header
proc kit_test::rows {text title} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines ".. list-table:: $title"]
    if {$start < 0} {
        error "no table '$title'"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 3}] end] {
        if {[regexp {^   \* - ?(.*)$} $line -> value]} {
            lappend rows [list $value]
        } elseif {[regexp {^     - ?(.*)$} $line -> value]} {
            lset rows end [concat [lindex $rows end] [list $value]]
        } else {
            break
        }
    }
    return [lrange $rows 1 end]
}

proc kit_test::row {rows args} {
    foreach row $rows {
        if {[lrange $row 0 [expr {[llength $args] - 1}]] eq $args} {
            return $row
        }
    }
    error "no row [join $args { }]"
}

# every figure of the stand-ins at both corners
test study_kit_stand_in_figures {
    foreach corner {tt_085C_1v80 ss_115C_1v60} {
        kit_test::check_corner $corner [kit::run build/tests/kit_figures study/kit/kit.sp $corner \
            [file normalize $::kit_test::models] [kit_test::netlists]]
    }
}

# a figure that the stand-ins' closed forms do not give is caught
test study_kit_stand_in_check_catches {
    set results [kit::edges [kit_test::stub_output] tt_085C_1v80]
    set doubled [dict set results inv_x1 energy_rise [expr {2 * [dict get $results inv_x1 energy_rise]}]]
    refuses "*inv_x1 energy_rise:*" {kit_test::check_corner tt_085C_1v80 $doubled}
}

# the rows of each corner carry that corner's figures, whichever order the corners are given in
test study_kit_corner_in_either_order {
    set forward [kit_test::main forward {tt_085C_1v80 ss_115C_1v60}]
    set backward [kit_test::main backward {ss_115C_1v60 tt_085C_1v80}]
    equal [join [lrange [split $forward "\n"] 1 end] "\n"] [join [lrange [split $backward "\n"] 1 end] "\n"]
    foreach text [list $forward $backward] {
        set timing [kit_test::rows $text "Delay, output slew and input capacitance"]
        set energy [kit_test::rows $text "Energy from the supply and leakage"]
        foreach corner {tt_085C_1v80 ss_115C_1v60} {
            foreach tag {inv_x1 buf_4} {
                set cell [lindex [kit::cell_of $tag] 0]
                set expected [kit_test::expected $corner $tag]
                equal [format %.1f [dict get $expected delay_rise]] [lindex [kit_test::row $timing $corner $cell] 3]
                equal [format %.2f [dict get $expected leakage_low]] [lindex [kit_test::row $energy $corner $cell] 5]
            }
        }
    }
    equal {tt_085C_1v80 ss_115C_1v60} [kit::corner_order {ss_115C_1v60 tt_085C_1v80}]
    equal {tt_085C_1v80 ss_115C_1v60} [kit::corner_order {tt_085C_1v80 ss_115C_1v60}]
    equal {ss_115C_1v60 ff_000C_1v95} [kit::corner_order {ff_000C_1v95 ss_115C_1v60}]
}

test study_kit_first_line_names_runs {
    set text [kit_test::main first_line {ss_115C_1v60}]
    equal ".. generated by tclsh study/kit/compare.tcl -o build/tests/kit_first_line.rst -models\
        tests/cases/kit_stub_models.spice -lef tests/cases/kit_stub.lef -folder build/tests/kit_first_line\
        [join [kit_test::netlist_arguments]] ss_115C_1v60 from the ngspice runs\
        build/tests/kit_first_line/ss_115C_1v60/run.sp; do not edit" [lindex [split $text "\n"] 0]
    equal "" [lindex [split $text "\n"] 1]
    equal "Comparison with the kit's cells" [lindex [split $text "\n"] 2]
    equal "-------------------------------" [lindex [split $text "\n"] 3]
}

test study_kit_area_table {
    set areas [dict create]
    foreach tag [kit::tags] {
        dict set areas $tag [kit::lef_size [list $::kit_test::lef] [lindex [kit::cell_of $tag] 0]]
    }
    set expected {
        {.. list-table:: Area, from each cell's LEF SIZE}
        {   :header-rows: 1}
        {}
        {   * - cell}
        {     - site}
        {     - width (um)}
        {     - height (um)}
        {     - area (um²)}
        {     - area against the kit's cell}
        {   * - inv_x1}
        {     - dfcore}
        {     - 1.84}
        {     - 5.44}
        {     - 10.01}
        {     - +166.7 %}
        {   * - sky130_fd_sc_hd__inv_1}
        {     - unithd}
        {     - 1.38}
        {     - 2.72}
        {     - 3.75}
        {     -}
        {   * - buf_x4}
        {     - dfcore}
        {     - 2.30}
        {     - 5.44}
        {     - 12.51}
        {     - +66.7 %}
        {   * - aobuf_x4}
        {     - dfcore}
        {     - 2.76}
        {     - 5.44}
        {     - 15.01}
        {     - +100.0 %}
        {   * - sky130_fd_sc_hd__buf_4}
        {     - unithd}
        {     - 2.76}
        {     - 2.72}
        {     - 7.51}
        {     -}
    }
    equal [join $expected "\n"] [kit::area_table $areas]
}

# the real views: this library's LEF and the kit's
test study_kit_area_of_real_cells {
    set kit_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    equal {site dfcore width 1.380 height 5.440 area 7.5072} [kit::lef_size {lef/inv_x1.lef} inv_x1]
    equal {site unithd width 1.380 height 2.720 area 3.7536} [kit::lef_size [list $kit_lef] sky130_fd_sc_hd__inv_1]
    equal {site unithd width 2.760 height 2.720 area 7.5072} [kit::lef_size [list $kit_lef] sky130_fd_sc_hd__buf_4]
}

test study_kit_lef_refused {
    refuses "no MACRO inv_x1 in tests/cases/kit_stub_garbled.lef" {
        kit::lef_size {tests/cases/kit_stub_garbled.lef} inv_x1
    }
    refuses "*MACRO buf_x4 has no SIZE W BY H" {kit::lef_size {tests/cases/kit_stub_garbled.lef} buf_x4}
    refuses "*MACRO buf_x4 has no END" {kit::lef_size {tests/cases/kit_stub_no_end.lef} buf_x4}
    refuses "MACRO buf_x4 is in both tests/cases/kit_stub.lef and tests/cases/kit_stub_garbled.lef" {
        kit::lef_size {tests/cases/kit_stub.lef tests/cases/kit_stub_garbled.lef} buf_x4
    }
    refuses "no file tests/cases/kit_no_such.lef" {kit::lef_size {tests/cases/kit_no_such.lef} buf_x4}
}

test study_kit_change_both_orders {
    equal -6.2 [kit::change 150 160 delay]
    equal +6.7 [kit::change 160 150 delay]
    equal +0.0 [kit::change 2.632 2.632 A]
    equal +0.1 [kit::change 2.6350 2.632 A]
}

test study_kit_change_refused {
    refuses "A: 'wide' is not a number" {kit::change wide 2.632 A}
    refuses "A: '' is not a number" {kit::change 2.5 {} A}
    refuses "A: the kit's figure 0 is not above 0" {kit::change 2.5 0 A}
    refuses "energy: the kit's figure -0.9 is not above 0" {kit::change -1.0 -0.9 energy}
}

test study_kit_missing_figure {
    set output [kit_test::stub_output]
    kit::edges $output tt_085C_1v80
    refuses "figure buf_4_cap_ff not printed" {
        kit::edges [regsub -line {^buf_4_cap_ff = .*$} $output {}] tt_085C_1v80
    }
    refuses "figure inv_x1_leakage_high_pw not printed" {
        kit::edges [regsub -line {^inv_x1_leakage_high_pw = .*$} $output {}] tt_085C_1v80
    }
}

test study_kit_garbled_figure {
    refuses "figure buf_4_cap_ff is 'wide', not a number" {
        kit::edges [kit_test::with buf_4_cap_ff wide] tt_085C_1v80
    }
    refuses "figure inv_1_delay_on_fall_ps is 'nan', not a number" {
        kit::edges [kit_test::with inv_1_delay_on_fall_ps nan] tt_085C_1v80
    }
    refuses "figure aobuf_x4_energy_on_rise_fj printed twice" {
        kit::edges "[kit_test::stub_output]\naobuf_x4_energy_on_rise_fj = 1" tt_085C_1v80
    }
}

# the supply and the temperature must be the corner's, and the input ramp 120 ps within 0.5 ps
test study_kit_bench_follows_corner {
    refuses "ss_115C_1v60: the bench ran at 1.8 V where the corner needs 1.60 V" {
        kit::edges [kit_test::stub_output] ss_115C_1v60
    }
    refuses "tt_085C_1v80: the bench ran at 1.6 V where the corner needs 1.80 V" {
        kit::edges [kit_test::with supply_v 1.6] tt_085C_1v80
    }
    refuses "tt_085C_1v80: the bench ran at 27 C where the corner needs 85 C" {
        kit::edges [kit_test::with temp_c 27] tt_085C_1v80
    }
    kit::edges [kit_test::with input_slew_ps 120.49] tt_085C_1v80
    kit::edges [kit_test::with input_slew_ps 119.51] tt_085C_1v80
    refuses "tt_085C_1v80: the input ramp is 120.51 ps from 20 to 80 %, not 120 ps" {
        kit::edges [kit_test::with input_slew_ps 120.51] tt_085C_1v80
    }
    refuses "tt_085C_1v80: the input ramp is 119.49 ps from 20 to 80 %, not 120 ps" {
        kit::edges [kit_test::with input_slew_ps 119.49] tt_085C_1v80
    }
}

# an output more than 10 % of VDD from the rail it should hold, on either side
test study_kit_output_polarity {
    kit::edges [kit_test::with inv_x1_after_rise_v 0.179] tt_085C_1v80
    refuses "tt_085C_1v80: inv_x1's output is at 0.181 V after the input's rise, where it should be at 0 V" {
        kit::edges [kit_test::with inv_x1_after_rise_v 0.181] tt_085C_1v80
    }
    kit::edges [kit_test::with buf_x4_after_rise_v 1.621] tt_085C_1v80
    refuses "tt_085C_1v80: buf_x4's output is at 1.619 V after the input's rise, where it should be at 1.80 V" {
        kit::edges [kit_test::with buf_x4_after_rise_v 1.619] tt_085C_1v80
    }
    refuses "*sky130_fd_sc_hd__buf_4's output is at 0 V after the input's rise, where it should be at 1.80 V" {
        kit::edges [kit_test::with buf_4_after_rise_v 0] tt_085C_1v80
    }
}

# the inverter's output rise is taken on the input's fall, the buffer's on the input's rise
test study_kit_edges_by_polarity {
    set output [kit_test::with inv_x1_energy_on_fall_fj 19.5]
    set output [regsub -line {^inv_x1_energy_on_rise_fj = .*$} $output {inv_x1_energy_on_rise_fj = 0.25}]
    set output [regsub -line {^buf_x4_delay_on_rise_ps = .*$} $output {buf_x4_delay_on_rise_ps = 33.5}]
    set output [regsub -line {^buf_x4_delay_on_fall_ps = .*$} $output {buf_x4_delay_on_fall_ps = 34.5}]
    set results [kit::edges $output tt_085C_1v80]
    equal {19.5 0.25 19.75} [list [dict get $results inv_x1 energy_rise] [dict get $results inv_x1 energy_fall] \
        [dict get $results inv_x1 energy_cycle]]
    equal {33.5 34.5} [list [dict get $results buf_x4 delay_rise] [dict get $results buf_x4 delay_fall]]
}

test study_kit_missing_netlist {
    refuses "*.include */tests/cases/kit_no_such.spice names no file*" {
        kit_test::main no_netlist tt_085C_1v80 {sky130_fd_sc_hd__buf_4 tests/cases/kit_no_such.spice}
    }
}

# a cell whose output never moves fails its measurements, and ngspice's error stops the run
test study_kit_stuck_output {
    refuses "*ngspice reported an error*" {
        kit_test::main stuck tt_085C_1v80 {sky130_fd_sc_hd__buf_4 tests/cases/kit_stub_buf_4_stuck.spice}
    }
}

test study_kit_arguments_refused {
    refuses "*corner 'nokit' is not written as*" {kit_test::main nokit nokit}
    refuses "*corner tt_085C_1v80 is given twice*" {kit_test::main twice {tt_085C_1v80 tt_085C_1v80}}
    refuses "*-netlist takes CELL=PATH for one of*, not 'buf_x8=x.spice'*" {
        exec tclsh study/kit/compare.tcl -netlist buf_x8=x.spice 2>@1
    }
    refuses "*unknown option -corner*" {exec tclsh study/kit/compare.tcl -corner tt_085C_1v80 2>@1}
    refuses "*-o needs a value*" {exec tclsh study/kit/compare.tcl -o 2>@1}
    refuses "*no model file tests/cases/kit_no_models.spice*" {
        exec tclsh study/kit/compare.tcl -models tests/cases/kit_no_models.spice 2>@1
    }
}

test study_kit_text_places_every_table {
    set results [dict create tt_085C_1v80 [kit::edges [kit_test::stub_output] tt_085C_1v80]]
    set areas [dict create]
    foreach tag [kit::tags] {
        dict set areas $tag [kit::lef_size [list $::kit_test::lef] [lindex [kit::cell_of $tag] 0]]
    }
    set text "Title\n-----\n\n.. kit-table:: area\n\n.. kit-table:: timing\n\n.. kit-table:: energy\n\n"
    append text ".. kit-table:: change\n\n.. kit-table:: hand\n"
    set fragment [kit::fragment $text ".. first" $results tt_085C_1v80 $areas]
    if {![string match ".. first\n\nTitle\n-----\n\n.. list-table:: Area, *" $fragment]} {
        error "the fragment does not open with its first line, the text and the area table"
    }
    refuses "the text has no place for the hand table" {
        kit::fragment [string map {".. kit-table:: hand" ""} $text] ".. first" $results tt_085C_1v80 $areas
    }
    refuses "the text asks for the area table twice" {
        kit::fragment "$text.. kit-table:: area\n" ".. first" $results tt_085C_1v80 $areas
    }
    refuses "the text asks for a table 'power', which is none of *" {
        kit::fragment "$text.. kit-table:: power\n" ".. first" $results tt_085C_1v80 $areas
    }
}

# stand-in energies of an inverter at tt_085C_1v80 and 5 fF: C_load VDD^2 is 16.2 fJ, and
# with C_in at 2 fF the estimate (C_load + C_in) VDD^2 is 22.68 fJ
namespace eval kit_test {
    variable hand {energy_rise 19.44 energy_fall 0.0 energy_cycle 19.44 load 5.0 cap 2.0}
}

proc kit_test::hand {args} {
    variable hand
    return [dict merge $hand $args]
}

test study_kit_hand_check_limits {
    kit::hand_check inv_x1 [kit_test::hand] 1.8 1
    kit::hand_check inv_x1 [kit_test::hand energy_rise 16.201 energy_cycle 17.1] 1.8 1
    refuses "inv_x1: the output rise takes 16.199 fJ from the supply, less than the load's C_load VDD^2 of 16.200 fJ" {
        kit::hand_check inv_x1 [kit_test::hand energy_rise 16.199 energy_cycle 17.1] 1.8 1
    }
    # 0.75 and 1.25 times 22.68 fJ
    kit::hand_check inv_x1 [kit_test::hand energy_cycle 17.011] 1.8 1
    refuses "inv_x1: 17.009 fJ per cycle is 0.750 times the estimate*of 22.680 fJ, outside 0.75 to 1.25" {
        kit::hand_check inv_x1 [kit_test::hand energy_cycle 17.009] 1.8 1
    }
    kit::hand_check inv_x1 [kit_test::hand energy_rise 28.0 energy_cycle 28.349] 1.8 1
    refuses "inv_x1: 28.351 fJ per cycle is 1.250 times the estimate*" {
        kit::hand_check inv_x1 [kit_test::hand energy_rise 28.0 energy_cycle 28.351] 1.8 1
    }
}

test study_kit_hand_check_factor_of_two {
    refuses "*38.880 fJ per cycle is 1.714 times*" {
        kit::hand_check inv_x1 [kit_test::hand energy_rise 38.88 energy_cycle 38.88] 1.8 1
    }
    refuses "*less than the load's C_load VDD^2*" {
        kit::hand_check inv_x1 [kit_test::hand energy_rise 9.72 energy_cycle 9.72] 1.8 1
    }
    refuses "*less than the load's C_load VDD^2*" {
        kit::hand_check buf_x4 {energy_rise 37.4 energy_cycle 74.8 load 20.0 cap 3.0} 1.8 0
    }
    # an input capacitance doubled moves the estimate as far
    refuses "*0.667 times the estimate*" {kit::hand_check inv_x1 [kit_test::hand cap 4.0] 1.8 1}
}

# the inverter's rise and fall exchanged, and a buffer's
test study_kit_hand_check_swapped_edges {
    refuses "*the output rise takes 0.000 fJ*" {
        kit::hand_check inv_x1 [kit_test::hand energy_rise 0.0 energy_fall 19.44] 1.8 1
    }
    kit::hand_check buf_x4 {energy_rise 78.0 energy_fall 0.0 energy_cycle 78.0 load 20.0 cap 3.0} 1.8 0
    refuses "*the output rise takes 0.000 fJ*" {
        kit::hand_check buf_x4 {energy_rise 0.0 energy_fall 78.0 energy_cycle 78.0 load 20.0 cap 3.0} 1.8 0
    }
}

test study_kit_hand_check_garbled {
    refuses "inv_x1: no number for cap" {kit::hand_check inv_x1 {energy_rise 19.44 energy_cycle 19.44 load 5.0} 1.8 1}
    refuses "inv_x1: no number for energy_rise" {kit::hand_check inv_x1 [kit_test::hand energy_rise x] 1.8 1}
}

# The hand check on the extracted inv_x1 at tt_085C_1v80 with 5 fF:
#   C_load VDD^2 = 5 fF x (1.8 V)^2 = 16.2 fJ, which the output rise must exceed
#   (C_load + C_in) VDD^2 = (5 fF + C_in) x 3.24 V^2, which is 24.2 fJ for the C_in of about
#   2.47 fF, and the cycle must lie within 25 % of it
test study_kit_hand_check_on_extracted_cells {
    set kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_4}
    set extracted [extract_cells build/tests/kit_hand_cells $kit_cells]
    set netlists [dict create]
    foreach tag [kit::tags] {
        set cell [lindex [kit::cell_of $tag] 0]
        set folder [expr {$cell in $kit_cells ? $extracted : "build/extracted"}]
        dict set netlists $cell $folder/$cell.spice
    }
    set models [file normalize $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice]
    set results [kit::run build/tests/kit_hand study/kit/kit.sp tt_085C_1v80 $models $netlists]
    set figures [dict get $results inv_x1]
    set load_energy [expr {5.0 * 1.8 * 1.8}]
    set estimate [expr {(5.0 + [dict get $figures cap]) * 1.8 * 1.8}]
    puts [format "  inv_x1: output rise %.2f fJ against C_load VDD^2 %.2f fJ, cycle %.2f fJ against\
        (C_load + C_in) VDD^2 %.2f fJ with C_in %.3f fF" [dict get $figures energy_rise] $load_energy \
        [dict get $figures energy_cycle] $estimate [dict get $figures cap]]
    if {[dict get $figures energy_rise] < $load_energy} {
        error "the output rise takes less than C_load VDD^2"
    }
    if {abs([dict get $figures energy_cycle] / $estimate - 1) > 0.25} {
        error "the cycle is not within 25 % of the estimate"
    }
}
