namespace eval char {
    variable start 0.2
    variable cap_slew 0.04

    # current tolerance of every run, A, which sets the resolution of the leakage figures
    variable abstol 1e-15
}

proc char::fmt {value} {
    return [format %.6g $value]
}

# rail-to-rail ramp of a 20 to 80 % slew
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# settling time after each edge
proc char::hold {slew load} {
    return [expr {1.0 + 25.0 * $load + [ramp $slew]}]
}

proc char::deck {name corner_name netlist} {
    variable abstol
    set cell [cell $name]
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set lines [list "* characterisation of $name at $corner_name" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15 abstol=[fmt $abstol]" \
        ".include \"$netlist\""]

    # supplies, inputs and loads
    set nodes {}
    foreach port [dict get $cell ports] {
        set node [string tolower $port]
        if {[dict exists $cell pg $port]} {
            set level [lindex [dict get $cell pg $port] 1]
            set volts [expr {$level eq "vdd" ? $vdd : $level}]
            lappend lines "vsup_$node $node 0 dc $volts"
        } elseif {[lsearch -exact [inputs $cell] $port] >= 0} {
            lappend lines "vin_$node $node 0 dc 0 pulse(0 0 0 1p 1p 1n 2n)"
        } else {
            lappend lines "cload_$node $node 0 1f"
        }
        lappend nodes $node
    }

    # every grid point runs in one .control block, so that the models are loaded once a cell
    lappend lines "xdut [join $nodes] $name" ".control" "set noaskquit"

    switch -- [dict get $cell kind] {
        logic {
            lappend lines {*}[leakage_blocks $cell $vdd]
            lappend lines {*}[capacitance_blocks $cell $vdd]
            lappend lines {*}[arc_blocks $cell $vdd]
        }
        switch {
            lappend lines {*}[switch_blocks $cell $vdd]
        }
        constant {
            lappend lines "op" "let leak = [supply_power $cell $vdd]" "echo \"result leak cell \$&leak\""
        }
        default {
            error "cell $name of kind [dict get $cell kind] has nothing to simulate"
        }
    }
    lappend lines "echo \"result done\"" ".endc" ".end"
    return [join $lines "\n"]
}

proc char::inputs {cell} {
    switch -- [dict get $cell kind] {
        switch {
            return {G}
        }
        constant {
            return {}
        }
    }
    return [dict get $cell inputs]
}

# input held at a level
proc char::hold_input {pin volts} {
    set node [string tolower $pin]
    set level [fmt $volts]
    return [list "alter vin_$node dc = $level" "alter @vin_$node\[pulse\] = \[ $level $level 0 1p 1p 1 2 \]"]
}

# power from the supplies above 0 V
proc char::supply_power {cell vdd} {
    set terms {}
    dict for {port spec} [dict get $cell pg] {
        if {[lindex $spec 1] eq "vdd"} {
            lappend terms "-i(vsup_[string tolower $port]) * [fmt $vdd]"
        }
    }
    return [join $terms " + "]
}

proc char::leakage_blocks {cell vdd} {
    set inputs [dict get $cell inputs]
    set lines {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set state ""
        set bit [llength $inputs]
        foreach pin $inputs {
            incr bit -1
            set level [expr {($code >> $bit) & 1}]
            append state $level
            lappend lines {*}[hold_input $pin [expr {$level * $vdd}]]
        }
        lappend lines "op" "let leak = [supply_power $cell $vdd]" "echo \"result leak $state \$&leak\""
    }
    return $lines
}

# input capacitance at the least load, other inputs low
proc char::capacitance_blocks {cell vdd} {
    set inputs [dict get $cell inputs]
    set lines {}
    foreach {output -} [dict get $cell outputs] {
        lappend lines "alter cload_[string tolower $output] c = [fmt [expr {[lindex [dict get $cell loads] 0] * 1e-12}]]"
    }
    foreach pin $inputs {
        foreach other $inputs {
            if {$other ne $pin} {
                lappend lines {*}[hold_input $other 0]
            }
        }
        lappend lines {*}[charge_lines $pin $vdd]
    }
    return $lines
}

# charge over each input edge
proc char::charge_lines {pin vdd} {
    variable start
    variable cap_slew
    set ramp_time [ramp $cap_slew]
    set width 2.0
    set mid [expr {$start + $ramp_time + $width}]
    set stop [expr {$mid + $ramp_time + $width}]
    set node [string tolower $pin]
    set edge [fmt ${ramp_time}e-9]
    return [list "alter vin_$node dc = 0" \
        "alter @vin_$node\[pulse\] = \[ 0 [fmt $vdd] [fmt ${start}e-9] $edge $edge [fmt ${width}e-9] 1 \]" \
        "tran 1p [fmt ${stop}e-9] 0 2p" \
        "meas tran charge_rise integ i(vin_$node) from=0 to=[fmt ${mid}e-9]" \
        "meas tran charge_fall integ i(vin_$node) from=[fmt ${mid}e-9] to=[fmt ${stop}e-9]" \
        "let cap_rise = abs(charge_rise) / [fmt $vdd]" \
        "let cap_fall = abs(charge_fall) / [fmt $vdd]" \
        "echo \"result cap $pin rise \$&cap_rise\"" \
        "echo \"result cap $pin fall \$&cap_fall\""]
}

# The trapezoidal method leaves the supply current ringing from step to step long after an edge
# (0.24 uW in inv_x1), and a heavy load can still be charging when a half ends, so no sample of
# the transient stands for the static power. It comes from operating points of the state on
# either side of the input's crossing, and the energy is the trapezoidal sum, which the
# ringing cancels out of.
proc char::arc_blocks {cell vdd} {
    variable slews
    variable start
    set lines {}
    set passes [expr {[dict exists $cell pass] ? [dict get $cell pass] : {}}]
    foreach {output -} [dict get $cell outputs] {
        set out [string tolower $output]
        foreach pin [dict get $cell inputs] {
            set states [side_states $cell $pin $output]
            if {[llength $states] == 0} {
                continue
            }
            set sense [arc_sense $states]
            set node [string tolower $pin]
            # the input always rises first
            set first_output_edge [expr {$sense eq "positive" ? "rise" : "fall"}]
            set k 0
            foreach state $states {
                set levels [lindex $state 0]
                set static {}
                dict for {other level} $levels {
                    lappend lines {*}[hold_input $other [expr {$level * $vdd}]]
                    if {$level} {
                        lappend static "-i(vin_[string tolower $other]) * [fmt $vdd]"
                    }
                }
                # a side input held high can charge a select arc's load, so its energy counts, but a
                # pass arc's load is charged by the moving input itself, so only the supplies count there
                if {$pin in $passes} {
                    set static {}
                }
                set drawn [join [concat [list [supply_power $cell $vdd]] $static] " + "]
                foreach {level name} [list 0 static_low $vdd static_high] {
                    lappend lines {*}[hold_input $pin $level] "op" "let static = $drawn" "set $name = \$&static"
                }
                set i 0
                foreach slew $slews {
                    set j 0
                    foreach load [dict get $cell loads] {
                        set ramp_time [ramp $slew]
                        set width [hold $slew $load]
                        set mid [expr {$start + $ramp_time + $width}]
                        set stop [expr {$mid + $ramp_time + $width}]
                        set cross [expr {$start + $ramp_time / 2.0}]
                        set max_step [expr {min(0.01, max(0.002, $ramp_time / 20.0))}]
                        set edge [fmt ${ramp_time}e-9]
                        set key "arc $pin $output $k $i $j"
                        lappend lines "alter cload_$out c = [fmt [expr {$load * 1e-12}]]" \
                            "alter vin_$node dc = 0" \
                            "alter @vin_$node\[pulse\] = \[ 0 [fmt $vdd] [fmt ${start}e-9] $edge $edge [fmt ${width}e-9] 1 \]" \
                            "tran 1p [fmt ${stop}e-9] 0 [fmt ${max_step}e-9]" \
                            {*}[edge_measures $pin $output $first_output_edge $vdd] \
                            "let drawn = $drawn" \
                            "let energy = integ(drawn)" \
                            "meas tran energy_first find energy at=[fmt ${mid}e-9]" \
                            "let energy_second = energy\[length(energy) - 1\] - energy_first"
                        foreach {name expression} {
                            delay_rise delay_rise
                            delay_fall delay_fall
                            slew_rise slew_rise
                            slew_fall slew_fall
                        } {
                            lappend lines "echo \"result $key $name \$&$expression\""
                        }
                        lappend lines \
                            "let energy_first = energy_first - (\$static_low) * [fmt ${cross}e-9]\
                                - (\$static_high) * [fmt [expr {($mid - $cross) * 1e-9}]]" \
                            "let energy_second = energy_second - (\$static_high) * [fmt [expr {($cross - $start) * 1e-9}]]\
                                - (\$static_low) * [fmt [expr {($stop - $mid - $cross + $start) * 1e-9}]]" \
                            "echo \"result $key energy_first \$&energy_first\"" \
                            "echo \"result $key energy_second \$&energy_second\""
                        incr j
                    }
                    incr i
                }
                incr k
            }
        }
    }
    return $lines
}

# delays and transitions of both output edges
proc char::edge_measures {pin output first_output_edge vdd} {
    set in [string tolower $pin]
    set out [string tolower $output]
    set half [fmt [expr {0.5 * $vdd}]]
    set low [fmt [expr {0.2 * $vdd}]]
    set high [fmt [expr {0.8 * $vdd}]]
    if {$first_output_edge eq "rise"} {
        set first rise
        set second fall
    } else {
        set first fall
        set second rise
    }
    return [list \
        "meas tran delay_$first trig v($in) val=$half rise=1 targ v($out) val=$half $first=1" \
        "meas tran delay_$second trig v($in) val=$half fall=1 targ v($out) val=$half $second=1" \
        "meas tran slew_rise trig v($out) val=$low rise=1 targ v($out) val=$high rise=1" \
        "meas tran slew_fall trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"]
}

# footer: gate charge, leakage, dc_current
proc char::switch_blocks {cell vdd} {
    set lines [list "alter vsup_vvss dc = 0" {*}[charge_lines G $vdd]]

    # leakage with G low (VVSS at VPWR) and high (VVSS at 0)
    lappend lines {*}[hold_input G 0] "alter vsup_vvss dc = [fmt $vdd]" "op" \
        "let leak = -i(vsup_vvss) * [fmt $vdd] + [supply_power $cell $vdd]" \
        "echo \"result leak 0 \$&leak\""
    lappend lines {*}[hold_input G $vdd] "alter vsup_vvss dc = 0" "op" \
        "let leak = [supply_power $cell $vdd] + -i(vin_g) * [fmt $vdd]" \
        "echo \"result leak 1 \$&leak\""

    foreach g [switch_gate_levels $vdd] {
        foreach v [switch_vvss_levels $vdd] {
            lappend lines {*}[hold_input G $g] "alter vsup_vvss dc = [fmt $v]" "op" \
                "let current = -i(vsup_vvss)" \
                "echo \"result dc [fmt $g] [fmt $v] \$&current\""
        }
    }
    return $lines
}

proc char::switch_gate_levels {vdd} {
    return [lmap share {0 0.25 0.5 0.75 1} {expr {$share * $vdd}}]
}

# the first level is the footer bench's 50 mV, so that the table can be compared with the bench
proc char::switch_vvss_levels {vdd} {
    return [list 0.05 0.1 0.2 [expr {0.5 * $vdd}] $vdd]
}
