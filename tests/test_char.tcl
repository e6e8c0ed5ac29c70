source char/cells.tcl
source char/deck.tcl
source char/measure.tcl
source char/liberty.tcl

test char_evaluate {
    equal 1 [char::evaluate {(S1&S0)|(S1&!S0&V2)|(!S1&S0&V1)} {S1 1 S0 0 V1 0 V2 1}]
    equal 0 [char::evaluate {(S1&S0)|(S1&!S0&V2)|(!S1&S0&V1)} {S1 0 S0 1 V1 0 V2 1}]
    refuses "*without a level*" {char::evaluate {A&B} {A 1}}
}

test char_side_states_of_modesel4 {
    set cell [char::cell modesel4]
    equal 4 [llength [char::side_states $cell S0 VG]]
    equal 4 [llength [char::side_states $cell S1 VG]]
    equal 2 [llength [char::side_states $cell V1 VG]]
    equal {{{S1 0 S0 1 V2 0} positive} {{S1 0 S0 1 V2 1} positive}} [char::side_states $cell V1 VG]
    equal positive [char::arc_sense [char::side_states $cell S1 VG]]
    equal negative [char::arc_sense [char::side_states [char::cell inv_x1] A Y]]
}

test char_binate_arc_refused {
    set cell {kind logic inputs {A B} outputs {Y {(A&!B)|(!A&B)}}}
    refuses "*not unate*" {char::arc_sense [char::side_states $cell A Y]}
}

# two side states with unequal delays, the slower first and then second
test char_worst_side_state_either_order {
    foreach {first second} {3e-10 1e-10 1e-10 3e-10} {
        set data [dict create]
        for {set i 0} {$i < 2} {incr i} {
            for {set j 0} {$j < 2} {incr j} {
                dict set data [list arc A Y 0 $i $j delay_rise] [expr {$first + $i * 1e-12}]
                dict set data [list arc A Y 1 $i $j delay_rise] [expr {$second + $j * 1e-12}]
            }
        }
        set table [char::worst_table $data A Y delay_rise 2 2 2]
        equal 3.01e-10 [format %.3g [lindex $table 1 1]]
        if {[lindex $table 0 0] != max($first, $second)} {
            error "worst of $first and $second read as [lindex $table 0 0]"
        }
    }
}

set expected {{leak 0} {leak 1} {cap A rise} {cap A fall}}

test char_parse_complete {
    set out "junk\nresult leak 0 1.5e-12\nresult leak 1 2e-12\nresult cap A rise 2.4e-15\nresult cap A fall 2.5e-15\nresult done\n"
    set data [char::parse $out $::expected]
    equal 2e-12 [format %g [dict get $data {leak 1}]]
}

# outputs that must stop the run, each with the message expected
foreach {name out pattern} {
    garbled "result leak 0 1.5e-12\nresult leak 1 2.0e-1x\nresult cap A rise 2.4e-15\nresult cap A fall 2.5e-15\nresult done\n"
        "*unparsed line: result leak 1 2.0e-1x*"
    empty_value "result leak 0 1.5e-12\nresult leak 1\nresult done\n"
        "*result leak 1*"
    truncated "result leak 0 1.5e-12\nresult leak 1 2e-12\nresult cap A rise 2.4e-15\n"
        "*ended before its last result*"
    missing_measurement "result leak 0 1.5e-12\nresult leak 1 2e-12\nresult cap A rise 2.4e-15\nresult done\n"
        "*missing measurement: cap A fall*"
    failed_measure "result leak 0 1.5e-12\n meas tran delay_rise trig v(a) val=0.9 rise=1 failed!\nresult done\n"
        "*ngspice:*failed*"
    ngspice_error "Error: no such vector delay_rise\nresult done\n"
        "*ngspice: Error*"
    printed_twice "result leak 0 1.5e-12\nresult leak 0 1.6e-12\nresult done\n"
        "*printed twice*"
    stray "result leak 7 1.5e-12\nresult done\n"
        "*unexpected result*"
} {
    test char_parse_$name [list refuses $pattern [list char::parse [subst -nocommands -novariables $out] $::expected]]
}

test char_expected_keys_count {
    # inv_x1: 2 states, 2 capacitances, one arc of one side state over 5 x 5 points, 6 figures each
    equal [expr {2 + 2 + 25 * 6}] [llength [char::expected_keys inv_x1 tt_085C_1v80]]
    refuses "*unknown corner*" {char::expected_keys inv_x1 nokit_corner}
    refuses "*no characterisation entry*" {char::expected_keys nand9 tt_085C_1v80}
}

test char_missing_netlist_writes_nothing {
    set status [catch {exec tclsh char/run.tcl sim inv_x1 tt_085C_1v80_missing 2>@1} output]
    equal 1 $status
    if {![string match "*unknown corner*" $output]} {
        error "no message: $output"
    }
    file delete -force build/tests/char
    file mkdir build/tests/char
    set status [catch {exec sh -c {cd build/tests/char && mkdir -p build/extracted && tclsh ../../../char/run.tcl sim inv_x1 tt_085C_1v80} 2>@1} output]
    equal 1 $status
    if {![string match "*no extracted netlist*" $output]} {
        error "no message: $output"
    }
    if {[file exists build/tests/char/build/char/tt_085C_1v80/inv_x1.data]} {
        error "a data file was written"
    }
}

# tie: one leakage figure and outputs of constant function, with no arc, capacitance or state

test char_constant_keys_and_deck {
    equal {{leak cell}} [char::expected_keys tie tt_085C_1v80]
    set deck [split [char::deck tie ss_115C_1v60 build/extracted/tie.spice] "\n"]
    foreach line {op {let leak = -i(vsup_vpwr) * 1.6} {echo "result leak cell $&leak"}} {
        if {[lsearch -exact $deck $line] < 0} {
            error "no line '$line' in the deck of tie"
        }
    }
    if {[llength [lsearch -all -regexp $deck {^(tran|meas|alter)\M}]] > 0} {
        error "the deck of tie holds transients or input sources"
    }
}

# a LEF of the cell's size alone, in a folder of the test's own
proc stub_lef {folder name width} {
    file mkdir $folder
    set lef $folder/$name.lef
    set f [open $lef w]
    puts $f "MACRO $name\n  SIZE $width BY 5.440 ;\nEND $name"
    close $f
    return $lef
}

proc constant_cell_text {data} {
    set lef [stub_lef build/tests/char_constant tie 1.840]
    return [join [char::cell_group tie $data $lef 1.8] "\n"]
}

test char_constant_liberty {
    set text [constant_cell_text {{leak cell} 2.5e-12}]
    foreach pattern {
        {*area : 10.0096;*} {*cell_leakage_power : 0.0025;*}
        {*pin (HI) \{
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VSS;*}
        {*pin (LO) \{
      direction : output;
      function : "0";*}
    } {
        if {![string match $pattern $text]} {
            error "no '$pattern' in:\n$text"
        }
    }
    foreach pattern {{\mtiming \(} {^\s*leakage_power \(} {\mcapacitance :} {\minternal_power \(} {\mVVSS\M}} {
        if {[regexp -line $pattern $text]} {
            error "tie's Liberty matches '$pattern':\n$text"
        }
    }
}

test char_constant_function_refused {
    set cell {outputs {HI A LO 0} pg {VPWR {primary_power vdd} VSS {primary_ground 0}} ground VSS}
    refuses "*output HI of probe is not constant: 'A'*" {char::constant_output_lines probe $cell}
    dict set cell outputs {HI 1 LO 10}
    refuses "*output LO of probe is not constant: '10'*" {char::constant_output_lines probe $cell}
}

test char_constant_missing_leakage {
    refuses "*missing measurement: leak cell*" {char::parse "result done\n" {{leak cell}}}
    refuses "*unexpected result: result leak 0 1e-12*" {char::parse "result leak 0 1e-12\nresult done\n" {{leak cell}}}
    refuses "*leak cell*" {constant_cell_text {}}
}

# leakage within the resolution of zero, and either side of its limits
test char_leakage_resolution_limits {
    set resolution [char::leakage_resolution 1.8]
    equal 1.8e-06 [char::num $resolution]
    foreach {share written} {0.999999 0.0 -0.999999 0.0 1.000001 kept 0 0.0} {
        set value [expr {$share * $resolution}]
        set result [char::leakage_value $value $resolution probe]
        if {$written eq "kept"} {
            set written $value
        }
        if {$result != $written} {
            error "[char::num $value] nW written as $result"
        }
    }
    refuses "*probe is -1.8e-06 nW, below zero by more than the resolution of 1.8e-06 nW*" {
        char::leakage_value [expr {-1.000001 * $resolution}] $resolution probe
    }
    refuses "*below zero*" {char::leakage_value -0.01 $resolution probe}
}

proc footer_library {leak_on} {
    set lef [stub_lef build/tests/char_leakage foot_x16 11.960]
    set data [dict create {cap G rise} 3.5e-14 {cap G fall} 3.5e-14 {leak 0} 4.83949e-10 {leak 1} $leak_on]
    foreach g [char::switch_gate_levels 1.8] {
        foreach v [char::switch_vvss_levels 1.8] {
            dict set data [list dc [char::fmt $g] [char::fmt $v]] [expr {1e-3 * $g * $v}]
        }
    }
    return [char::library tt_085C_1v80 foot_x16 [dict create foot_x16 $data] [dict create foot_x16 $lef]]
}

# foot_x16's figure with G high at tt_085C_1v80, -18.7 aW, comes out as 0 with the resolution stated
test char_footer_negative_leakage_written_as_zero {
    set text [footer_library -1.8735e-17]
    if {![regexp {when : "G";\s*value : 0;} $text]} {
        error "leakage with G high is not written as 0:\n$text"
    }
    if {![regexp {when : "!G";\s*value : 0.483949;} $text]} {
        error "leakage with G low is not kept:\n$text"
    }
    if {[regexp -line {^\s*(value|cell_leakage_power) : -} $text line]} {
        error "negative power in the Liberty text: $line"
    }
    set comment [lindex [split $text "\n"] 1]
    if {![string match "/\\* leakage is resolved to 1.8e-06 nW (ngspice abstol 1e-15 A at VPWR)*written as 0 \\*/" $comment]} {
        error "no statement of the resolution on the second line: $comment"
    }
}

test char_footer_leakage_below_resolution_refused {
    refuses "*leakage of foot_x16 when G is -1e-05 nW, below zero*" {footer_library -1e-14}
}

test char_constant_leakage_below_resolution {
    set text [constant_cell_text {{leak cell} -4e-19}]
    if {![string match {*cell_leakage_power : 0;*} $text]} {
        error "the tie's leakage is not written as 0:\n$text"
    }
}

# each half of every arc's run is split at the input's 50 % crossing between the static power
# of the state before it and after it, and no sample of the transient is taken
test char_arc_static_spans_each_half {
    set deck [split [char::deck iso_x1 tt_085C_1v80 build/extracted/iso_x1.spice] "\n"]
    if {[llength [lsearch -all -regexp $deck {find drawn|avg drawn}]] > 0} {
        error "the deck samples the drawn power"
    }
    set statics 0
    set halves 0
    foreach line $deck {
        if {[regexp {^set static_(low|high) = \$&static$} $line]} {
            incr statics
        } elseif {[regexp {^alter @vin_\w+\[pulse\] = \[ 0 [0-9.]+ (\S+) (\S+) \S+ (\S+) 1 \]$} $line -> start ramp width]} {
            set mid [expr {$start + $ramp + $width}]
            set cross [expr {$start + $ramp / 2}]
        } elseif {[regexp {^tran \S+ (\S+) } $line -> stop]} {
        } elseif {[regexp {^let energy_(first|second) = energy_\1 - \(\$static_(low|high)\) \* (\S+) - \(\$static_(low|high)\) \* (\S+)$} \
                $line -> half before t1 after t2]} {
            set expected [expr {$half eq "first" ? "low high $cross [expr {$mid - $cross}]"
                : "high low [expr {$cross - $start}] [expr {$stop - $mid - $cross + $start}]"}]
            foreach want $expected got [list $before $after $t1 $t2] {
                if {[string is double -strict $want] ? abs($want - $got) > 1e-5 * abs($want) : $want ne $got} {
                    error "$line: expected $expected"
                }
            }
            incr halves
        }
    }
    # two arcs of 25 points, a state each, and two operating points a state
    equal {100 4} [list $halves $statics]
}
