source tests/lib/spice.tcl
source tests/lib/modes.tcl

# stand-in cells of tests/cases/modes_stub.sp: leakage in pA and held VVSS in volts for each code
set modes_stub_defaults {
    offset_00 0 offset_01 0 offset_10 0 offset_11 0
    stub_leak_00 100 stub_leak_01 160 stub_leak_10 250 stub_leak_11 400
    stub_vvss_00 0.6 stub_vvss_01 0.2 stub_vvss_10 0.05
    stub_hold_ohm 1e9 stub_on_ohm 1000 stub_load_f 2.6e-15
    stub_s1_ohm 1 stub_s0_ohm 1 stub_bump_a 0 stub_bump_at 1.5e-9 stub_bump_width 100e-12
}

proc modes_stub_deck {settings {bench benches/modes.sp} {stub tests/cases/modes_stub.sp}} {
    set line ".param"
    dict for {name value} [dict merge $::modes_stub_defaults $settings] {
        append line " $name=$value"
    }
    return [spice::wrap $bench [list ".param vdd=1.8" $line ".include [file normalize $stub]"]]
}

proc modes_stub_run {name settings {bench benches/modes.sp}} {
    return [spice::run build/tests/$name [modes_stub_deck $settings $bench]]
}

# footer gate level of each code at 1.8 V, with V1 and V2 from benches/levels.sp
proc modes_levels {} {
    set f [open benches/levels.sp r]
    set text [read $f]
    close $f
    if {![regexp {v1_level=([0-9.]+)} $text -> v1] || ![regexp {v2_level=([0-9.]+)} $text -> v2]} {
        error "benches/levels.sp gives no v1_level or v2_level"
    }
    return [dict create 00 0.0 01 $v1 10 $v2 11 1.8]
}

# the stub's figures in closed form at gmin 1e-15: VVSS decays through the footer's on-resistance from
# its held level, so wake-up is RC ln(V / 10 mV), the footer's charge C (V - 10 mV) and its
# energy C (V^2 - (10 mV)^2) / 2
proc modes_by_hand {settings} {
    set stub [dict merge $::modes_stub_defaults $settings]
    set load_f [expr {77 * [dict get $stub stub_load_f]}]
    set tau_ns [expr {[dict get $stub stub_on_ohm] * $load_f * 1e9}]
    set hand [dict create]
    foreach mode $::modes_names code {00 01 10 11} {
        set vvss [expr {$code eq "11" ? 0.0 :
            [dict get $stub stub_vvss_$code] / (1 + [dict get $stub stub_hold_ohm] * 1e-15)}]
        set awake [expr {$vvss >= 0.01}]
        dict set hand ${mode}_leak_pa [dict get $stub stub_leak_$code]
        dict set hand ${mode}_vg_v [dict get [modes_levels] $code]
        dict set hand ${mode}_vvss_v $vvss
        dict set hand ${mode}_wake_from_v $vvss
        dict set hand ${mode}_wake_ns [expr {$awake ? $tau_ns * log($vvss / 0.01) : 0.0}]
        dict set hand ${mode}_wake_charge_fc [expr {$awake ? 1e15 * $load_f * ($vvss - 0.01) : 0.0}]
        dict set hand ${mode}_wake_energy_fj [expr {$awake ? 0.5e15 * $load_f * ($vvss ** 2 - 1e-4) : 0.0}]
        dict set hand ${mode}_resupply_fj [expr {1.8 * [dict get $hand ${mode}_wake_charge_fc]}]
    }
    return $hand
}

# 100 (max / min - 1) of the three gaps between neighbouring modes, each mode at
# (W / W_snore, log(L / L_snore) / log(L_active / L_snore))
proc modes_gap_spread {wake leak} {
    set x [lmap value $wake {expr {$value / double([lindex $wake 0])}}]
    set span [expr {log([lindex $leak 3] / double([lindex $leak 0]))}]
    set y [lmap value $leak {expr {log($value / double([lindex $leak 0])) / $span}}]
    set gaps {}
    foreach from {0 1 2} to {1 2 3} {
        lappend gaps [expr {hypot([lindex $x $to] - [lindex $x $from], [lindex $y $to] - [lindex $y $from])}]
    }
    return [expr {100 * ([tcl::mathfunc::max {*}$gaps] / [tcl::mathfunc::min {*}$gaps] - 1)}]
}

proc modes_column {figures suffix} {
    return [lmap mode $::modes_names {dict get $figures ${mode}_$suffix}]
}

proc near {expected actual tolerance} {
    if {abs($expected - $actual) > $tolerance} {
        error "expected $expected, got $actual"
    }
}

proc near_figure {figures name expected tolerance} {
    set actual [dict get $figures $name]
    if {abs($expected - $actual) > $tolerance} {
        error "$name read as $actual, expected $expected"
    }
}

proc modes_absent {output name} {
    refuses "*figure $name not printed*" {spice::figures $output [list $name]}
}

# footer gate level

proc modes_deck {offsets {stub tests/cases/modes_stub.sp}} {
    lassign $offsets o00 o01 o10 o11
    return [modes_stub_deck [list offset_00 $o00 offset_01 $o01 offset_10 $o10 offset_11 $o11] \
        benches/modes.sp $stub]
}

proc modes_on_stub {name offsets} {
    return [spice::figures [spice::run build/tests/$name [modes_deck $offsets]] $::modes_figures]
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

# worst error at code 11, then at code 00
test modes_worst_at_the_rails {
    set f [modes_on_stub modes_rails {2e-3 0 0 -4e-3}]
    near 4.0 [dict get $f vg_error_mv] 1e-6
    near 2.0 [dict get $f vg_error_00_mv] 1e-6
    near 4.0 [dict get $f vg_error_11_mv] 1e-6
    set f [modes_on_stub modes_rails_reversed {-4e-3 0 0 2e-3}]
    near 4.0 [dict get $f vg_error_mv] 1e-6
    near 4.0 [dict get $f vg_error_00_mv] 1e-6
    near 2.0 [dict get $f vg_error_11_mv] 1e-6
}

# offsets of 5.1 and 4.9 mV on one code about the limit of 5 mV
test modes_just_past_the_limit {
    set f [modes_on_stub modes_limit {0 0 5.1e-3 0}]
    if {[dict get $f vg_error_mv] <= 5.0} {
        error "an offset of 5.1 mV read as [dict get $f vg_error_mv] mV"
    }
    set f [modes_on_stub modes_inside {0 0 4.9e-3 0}]
    near 4.9 [dict get $f vg_error_mv] 1e-6
}

# leakage, steady VVSS and wake-up

# every figure of the bench against the stub's closed-form values; the stub's modesel4 draws 1.8 uA
# of its own, which a leakage read from the wrong source would show
test modes_figures_by_hand {
    set f [spice::figures [modes_stub_run modes_stub_by_hand {}] $::modes_all]
    set hand [modes_by_hand {}]
    foreach mode $::modes_names {
        near_figure $f ${mode}_leak_pa [dict get $hand ${mode}_leak_pa] 1e-6
        near_figure $f ${mode}_vg_v [dict get $hand ${mode}_vg_v] 1e-6
        near_figure $f ${mode}_vvss_v [dict get $hand ${mode}_vvss_v] 1e-6
        # the stub's footer turns on at the first 1 ps step past VG = VDD/2, and VVSS falls by
        # 1 ps / RC (0.5 %) in that step
        set from [dict get $hand ${mode}_wake_from_v]
        near_figure $f ${mode}_wake_from_v $from [expr {0.006 * $from + 1e-6}]
        near_figure $f ${mode}_wake_ns [dict get $hand ${mode}_wake_ns] 1e-3
        # the step that turns the stub on is integrated as half its charge
        foreach figure {wake_energy_fj wake_charge_fc resupply_fj} {
            set expected [dict get $hand ${mode}_$figure]
            near_figure $f ${mode}_$figure $expected [expr {0.01 * $expected + 1e-9}]
        }
    }
    near_figure $f leak_dream_over_snore 1.6 1e-6
    near_figure $f leak_sleep_over_dream 1.5625 1e-6
    near_figure $f leak_active_over_sleep 1.6 1e-6
    near_figure $f wake_snore_over_dream [expr {log(60) / log(20)}] 0.003
    near_figure $f wake_dream_over_sleep [expr {log(20) / log(5)}] 0.003
    near_figure $f wake_sleep_ns [dict get $hand sleep_wake_ns] 1e-3
    equal 0 [dict get $f leak_inversions]
    equal 0 [dict get $f wake_inversions]
    # 0.6 V over 1 + 1e-6 against 1 + 1e-7
    near_figure $f gmin_shift_mv [expr {600 * (1 / 1.0000001 - 1 / 1.000001)}] 1e-6
    near_figure $f gap_spread_pct [modes_gap_spread [modes_column $f wake_ns] [modes_column $f leak_pa]] 1e-3
    near_figure $f gap_spread_pct \
        [modes_gap_spread [modes_column $hand wake_ns] [modes_column $hand leak_pa]] 0.2
}

# each ratio at 1.11 in one run and 1.09 in the other, about the limit of 1.1
test modes_ratios_past_the_limit {
    set wake_109_111 {stub_vvss_00 0.162144 stub_vvss_01 0.128825 stub_vvss_10 0.1}
    set wake_111_109 {stub_vvss_00 0.162144 stub_vvss_01 0.123027 stub_vvss_10 0.1}
    set runs [list \
        modes_ratios_high_low [concat {stub_leak_01 111 stub_leak_10 120.99 stub_leak_11 134.2989} $wake_109_111] \
            {1.11 1.09 1.11} \
        modes_ratios_low_high [concat {stub_leak_01 109 stub_leak_10 120.99 stub_leak_11 131.8791} $wake_111_109] \
            {1.09 1.11 1.09}]
    foreach {name settings leak_ratios} $runs {
        set f [spice::figures [modes_stub_run $name $settings] $::modes_all]
        set hand [modes_by_hand $settings]
        set wake [modes_column $hand wake_ns]
        set expected [concat $leak_ratios [list [expr {[lindex $wake 0] / [lindex $wake 1]}] \
            [expr {[lindex $wake 1] / [lindex $wake 2]}]]]
        foreach ratio $::modes_ratios value $expected {
            near_figure $f $ratio $value 0.002
            if {([dict get $f $ratio] < 1.1) != ($value < 1.1)} {
                error "$name: $ratio read as [dict get $f $ratio], expected $value against the limit of 1.1"
            }
        }
        equal 0 [dict get $f leak_inversions]
        equal 0 [dict get $f wake_inversions]
    }
}

test modes_leak_inversions {
    foreach {name leakage count} {
        modes_leak_swap_dream_sleep {100 250 160 400} 1
        modes_leak_swap_snore_dream {160 100 250 400} 1
        modes_leak_equal_snore_dream {160 160 250 400} 1
        modes_leak_equal_dream_sleep {100 250 250 400} 1
        modes_leak_equal_sleep_active {100 160 250 250} 1
        modes_leak_reversed {400 250 160 100} 3
    } {
        lassign $leakage l00 l01 l10 l11
        set f [spice::figures [modes_stub_run $name \
            [list stub_leak_00 $l00 stub_leak_01 $l01 stub_leak_10 $l10 stub_leak_11 $l11]] $::modes_all]
        if {[dict get $f leak_inversions] != $count} {
            error "$name: [dict get $f leak_inversions] leakage inversions, expected $count"
        }
        equal 0 [dict get $f wake_inversions]
    }
}

# Dream and Sleep below 10 mV both wake in 0 ns, which is not in strict order
test modes_wake_inversions {
    foreach {name levels count} {
        modes_wake_swap_snore_dream {0.2 0.6 0.05} 1
        modes_wake_swap_dream_sleep {0.6 0.05 0.2} 1
        modes_wake_reversed {0.05 0.2 0.6} 2
        modes_wake_dream_sleep_zero {0.6 0.009 0.008} 1
        modes_wake_all_zero {0.009 0.008 0.007} 2
    } {
        lassign $levels v00 v01 v10
        set f [spice::figures [modes_stub_run $name [list stub_vvss_00 $v00 stub_vvss_01 $v01 stub_vvss_10 $v10]] \
            {wake_inversions leak_inversions}]
        if {[dict get $f wake_inversions] != $count} {
            error "$name: [dict get $f wake_inversions] wake-up inversions, expected $count"
        }
        equal 0 [dict get $f leak_inversions]
    }
}

# Sleep's VVSS at 9 mV is awake when VG crosses VDD/2, at 11 mV it takes RC ln 1.1
test modes_wake_from_below_the_threshold {
    set output [modes_stub_run modes_wake_9mv {stub_vvss_10 0.009}]
    set f [spice::figures $output [lsearch -all -inline -not -exact $::modes_all wake_dream_over_sleep]]
    foreach figure {wake_ns wake_energy_fj wake_charge_fc resupply_fj wake_select_ns} {
        equal 0 [dict get $f sleep_$figure]
    }
    equal 0 [dict get $f wake_sleep_ns]
    modes_absent $output wake_dream_over_sleep

    set settings {stub_vvss_10 0.011}
    set f [spice::figures [modes_stub_run modes_wake_11mv $settings] $::modes_all]
    near_figure $f wake_sleep_ns [dict get [modes_by_hand $settings] sleep_wake_ns] 1e-3
    if {[dict get $f wake_sleep_ns] < 0.01} {
        error "wake-up from 11 mV read as [dict get $f wake_sleep_ns] ns"
    }
}

# a ratio or spacing over a leakage of 0 is left out, so its row has no value
test modes_zero_denominator {
    set output [modes_stub_run modes_zero_leak {stub_leak_00 0}]
    modes_absent $output leak_dream_over_snore
    modes_absent $output gap_spread_pct
    spice::figures $output {leak_sleep_over_dream leak_active_over_sleep leak_inversions}
}

# the stub's VVSS is its held level over 1 + 1e13 gmin, so cutting gmin tenfold moves it by
# 8.90 mV for each volt
proc modes_gmin_shift_mv {volts} {
    return [expr {1000 * $volts * (1 / 1.001 - 1 / 1.01)}]
}

test modes_gmin_shift_largest_mode {
    set expected [modes_gmin_shift_mv 0.6]
    foreach {name levels} {modes_gmin_snore {0.6 0.2 0.05} modes_gmin_sleep {0.05 0.2 0.6}} {
        lassign $levels v00 v01 v10
        set f [spice::figures [modes_stub_run $name \
            [list stub_hold_ohm 1e13 stub_vvss_00 $v00 stub_vvss_01 $v01 stub_vvss_10 $v10]] {gmin_shift_mv}]
        near_figure $f gmin_shift_mv $expected [expr {0.01 * $expected}]
    }
}

# shifts of 1.01 and 0.99 mV about the limit of 1 mV, from Dream
test modes_gmin_shift_at_the_limit {
    set unit [modes_gmin_shift_mv 1.0]
    foreach {name shift} {modes_gmin_1p01mv 1.01 modes_gmin_0p99mv 0.99} {
        set settings [list stub_hold_ohm 1e13 stub_vvss_00 0.05 stub_vvss_01 [expr {$shift / $unit}] stub_vvss_10 0.02]
        set f [spice::figures [modes_stub_run $name $settings] {gmin_shift_mv}]
        set read [dict get $f gmin_shift_mv]
        if {abs($read - $shift) > 1e-3 || ($read > 1.0) != ($shift > 1.0)} {
            error "$name: shift read as $read mV, expected $shift mV against the limit of 1 mV"
        }
    }
}

# spacing of three layouts: the stub's own, whose widest gap is Sleep to Active and narrowest Snore
# to Dream, and one whose widest is Snore to Dream and narrowest Dream to Sleep, at 25.5 % and 24.5 %
# about the limit of 25 %
test modes_gap_spread_by_hand {
    foreach {name settings limit_side} {
        modes_gap_default {} below
        modes_gap_25p5 {stub_leak_01 180 stub_leak_10 260 stub_vvss_01 0.1572 stub_vvss_10 0.04} above
        modes_gap_24p5 {stub_leak_01 180 stub_leak_10 260 stub_vvss_01 0.1589 stub_vvss_10 0.04} below
    } {
        set f [spice::figures [modes_stub_run $name $settings] $::modes_all]
        set hand [modes_by_hand $settings]
        set read [dict get $f gap_spread_pct]
        near_figure $f gap_spread_pct [modes_gap_spread [modes_column $f wake_ns] [modes_column $f leak_pa]] 1e-3
        near_figure $f gap_spread_pct [modes_gap_spread [modes_column $hand wake_ns] [modes_column $hand leak_pa]] 0.2
        if {($read > 25) != ($limit_side eq "above")} {
            error "$name: spread read as $read %, expected $limit_side the limit of 25 %"
        }
    }
}

# the spacing bench is the modes bench read in whole
test spacing_bench_on_stub {
    set f [spice::figures [modes_stub_run spacing_stub {} benches/spacing.sp] {gap_spread_pct}]
    set hand [modes_by_hand {}]
    near_figure $f gap_spread_pct [modes_gap_spread [modes_column $hand wake_ns] [modes_column $hand leak_pa]] 0.2
}

# wake-up from the select edge

# time from a select pin's crossing of VDD/2 to the crossing of the stub's delayed select, whose
# RC of ohm times 100 fF follows the bench's ramp of 20 ps
proc modes_late_ns {ohm} {
    set ramp 20e-12
    set tau [expr {$ohm * 100e-15}]
    set at_ramp_end [expr {1 - $tau / $ramp * (1 - exp(-$ramp / $tau))}]
    if {$at_ramp_end <= 0.5} {
        set crossing [expr {$ramp + $tau * log((1 - $at_ramp_end) / 0.5)}]
    } else {
        set low 0.0
        set high $ramp
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {($middle - $tau * (1 - exp(-$middle / $tau))) / $ramp < 0.5} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set crossing $low
    }
    return [expr {($crossing - $ramp / 2) * 1e9}]
}

# the stub's wake-up from the select edge: the later delayed select, VG's RC of 10 ps from its
# level at that moment through VDD/2, then the window of modes_by_hand
proc modes_select_by_hand {settings} {
    set stub [dict merge $::modes_stub_defaults $settings]
    set hand [modes_by_hand $settings]
    set levels [modes_levels]
    set tau_ns 0.01
    set s1 [modes_late_ns [dict get $stub stub_s1_ohm]]
    set s0 [modes_late_ns [dict get $stub stub_s0_ohm]]
    set times {}
    foreach mode {snore dream sleep} code {00 01 10} {
        set from [dict get $levels $code]
        set late [expr {$code eq "01" ? $s1 : ($code eq "10" ? $s0 : max($s1, $s0))}]
        if {$code eq "00" && $s1 != $s0} {
            # VG heads for V2 or V1 while the earlier select alone has crossed
            set first [expr {$s1 < $s0 ? [dict get $levels 10] : [dict get $levels 01]}]
            set from [expr {$first * (1 - exp(-abs($s1 - $s0) / $tau_ns))}]
        }
        set rise [expr {$tau_ns * log((1.8 - $from) / 0.9)}]
        lappend times [expr {$late + $rise + [dict get $hand ${mode}_wake_ns]}]
    }
    lassign $times snore dream sleep
    return [dict create snore_wake_select_ns $snore dream_wake_select_ns $dream sleep_wake_select_ns $sleep \
        wake_select_inversions [expr {($snore <= $dream) + ($dream <= $sleep)}]]
}

proc modes_select_check {name settings} {
    set f [spice::figures [modes_stub_run $name $settings] $::modes_all]
    set hand [modes_select_by_hand $settings]
    foreach mode {snore dream sleep} {
        near_figure $f ${mode}_wake_select_ns [dict get $hand ${mode}_wake_select_ns] 2e-3
    }
    if {[dict get $f wake_select_inversions] != [dict get $hand wake_select_inversions]} {
        error "$name: [dict get $f wake_select_inversions] inversions from the select edge,\
            expected [dict get $hand wake_select_inversions]"
    }
    return $f
}

# S0 slower than S1 by more than Dream's window exceeds Sleep's, then the other way round; the
# window itself keeps its order in both
test modes_wake_select_by_hand {
    foreach {name s1 s0 count} {modes_select_s0_late 200 6000 1 modes_select_s1_late 6000 200 0} {
        set f [modes_select_check $name [list stub_s1_ohm $s1 stub_s0_ohm $s0]]
        equal $count [dict get $f wake_select_inversions]
        equal 0 [dict get $f wake_inversions]
    }
}

# S0's RC that brings Sleep within 4 ps of Dream, above and below
proc modes_s0_ohm_for {target_ns} {
    set low 1.0
    set high 20000.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set sleep [dict get [modes_select_by_hand [list stub_s1_ohm 200 stub_s0_ohm $middle]] sleep_wake_select_ns]
        if {$sleep < $target_ns} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test modes_wake_select_just_past_the_limit {
    set dream [dict get [modes_select_by_hand {stub_s1_ohm 200}] dream_wake_select_ns]
    foreach {name offset count} {modes_select_sleep_later 0.004 1 modes_select_sleep_sooner -0.004 0} {
        set settings [list stub_s1_ohm 200 stub_s0_ohm [modes_s0_ohm_for [expr {$dream + $offset}]]]
        set f [modes_select_check $name $settings]
        equal $count [dict get $f wake_select_inversions]
    }
}

# Snore no later than Dream from the select edge counts, while Dream against Sleep holds
test modes_wake_select_snore_inversion {
    set f [modes_select_check modes_select_snore_early {stub_vvss_00 0.2 stub_vvss_01 0.6}]
    equal 1 [dict get $f wake_select_inversions]
}

# a current pulse on VVSS at 1.5 ns lifts it above 10 mV after it first fell, so the wake-up
# from the select edge ends after the pulse while the window keeps its first fall
test modes_wake_select_for_good {
    set f [spice::figures [modes_stub_run modes_select_bump {stub_bump_a 40e-6}] $::modes_all]
    set hand [modes_by_hand {}]
    foreach mode {snore dream sleep} {
        if {[dict get $f ${mode}_wake_select_ns] < 1.5} {
            error "$mode woke at [dict get $f ${mode}_wake_select_ns] ns from the select edge, before the pulse"
        }
        near_figure $f ${mode}_wake_ns [dict get $hand ${mode}_wake_ns] 1e-3
    }
}

# a pulse from 1.9 ns to the end of the run leaves VVSS above 10 mV at 2 ns, after every window
# has closed, so the bench prints no wake-up from the select edge and keeps the windows
test modes_wake_select_ends_asleep {
    set output [modes_stub_run modes_select_ends_high {stub_bump_a 40e-6 stub_bump_at 1.9e-9 stub_bump_width 1e-9}]
    foreach name {snore_wake_select_ns dream_wake_select_ns sleep_wake_select_ns wake_select_inversions} {
        modes_absent $output $name
    }
    set f [spice::figures $output {snore_wake_ns dream_wake_ns sleep_wake_ns wake_inversions}]
    set hand [modes_by_hand {}]
    foreach mode {snore dream sleep} {
        near_figure $f ${mode}_wake_ns [dict get $hand ${mode}_wake_ns] 1e-3
    }
}

# a footer too weak to bring VVSS below 10 mV within the run voids it
test modes_wake_select_never_awake {
    refuses "*rror*" {modes_stub_run modes_select_asleep {stub_on_ohm 1e6}}
}

# the buffered select probe (study/probes/select_buffered.tcl) on the stubs

proc buffered_probe {name settings args} {
    set folder build/tests/$name
    file mkdir $folder
    set line ".param"
    dict for {key value} [dict merge $::modes_stub_defaults {stub_buffer_ohm 1} $settings] {
        append line " $key=$value"
    }
    set f [open $folder/cells.sp w]
    puts $f [join [list "* stubs of $name" $line ".include [file normalize tests/cases/modes_stub.sp]" \
        ".include [file normalize tests/cases/aobuf_stub.sp]"] "\n"]
    close $f
    return [exec tclsh study/probes/select_buffered.tcl -netlist $folder/cells.sp \
        -models tests/cases/bias_stub_models.spice -folder $folder {*}$args tt_085C_1v80 2>@1]
}

proc buffered_figures {output} {
    if {![regexp {Snore (\S+) ns, Dream (\S+) ns, Sleep (\S+) ns, (\d+) inversions} $output -> snore dream sleep count]} {
        error "no figures in '$output'"
    }
    return [dict create snore_wake_select_ns $snore dream_wake_select_ns $dream sleep_wake_select_ns $sleep \
        wake_select_inversions $count]
}

# a buffer of 1 ohm into 100 fF gives the bench's own figures, here with S0 late
test select_buffered_against_the_bench {
    set settings {stub_s0_ohm 6000}
    set bench [spice::figures [modes_stub_run buffered_bench $settings] $::modes_all]
    set probe [buffered_figures [buffered_probe buffered_wire $settings]]
    foreach mode {snore dream sleep} {
        near [dict get $bench ${mode}_wake_select_ns] [dict get $probe ${mode}_wake_select_ns] 1e-3
    }
    equal 1 [dict get $probe wake_select_inversions]
}

# 300 ohm into the buffer's 100 fF and the stub selector's 100 fF delays both selects as 600 ohm
# into 100 fF would
test select_buffered_by_hand {
    set probe [buffered_figures [buffered_probe buffered_rc {stub_buffer_ohm 300}]]
    set hand [modes_select_by_hand {stub_s1_ohm 600 stub_s0_ohm 600}]
    foreach mode {snore dream sleep} {
        near [dict get $hand ${mode}_wake_select_ns] [dict get $probe ${mode}_wake_select_ns] 2e-3
    }
    equal 0 [dict get $probe wake_select_inversions]
}

test select_buffered_refusals {
    set folder build/tests/buffered_bench_copy
    file mkdir $folder
    foreach path {levels.sp load.sp} {
        file copy -force benches/$path $folder/$path
    }
    set text [spice::read_text benches/modes.sp]
    foreach {name count changed} [list \
        no_select 0 [string map {"xselect s1 s0" "xselect s0 s1"} $text] \
        two_selects 2 [regsub -line {^(xselect .*)$} $text "\\1\n\\1"]] {
        set f [open $folder/$name.sp w]
        puts -nonewline $f $changed
        close $f
        refuses "*holds $count lines*" {buffered_probe buffered_$name {} -bench $folder/$name.sp}
    }
    refuses "*no netlist build/tests/no_such_cells.sp*" {
        exec tclsh study/probes/select_buffered.tcl -netlist build/tests/no_such_cells.sp tt_085C_1v80
    }
    refuses "*rror*" {buffered_probe buffered_asleep {stub_on_ohm 1e6}}
}

# missing cells and figures

proc modes_stub_without {cell} {
    set f [open tests/cases/modes_stub.sp r]
    set text [read $f]
    close $f
    if {![regsub "(?w)^\\.subckt $cell .*?^\\.ends $cell\n" $text {} text]} {
        error "tests/cases/modes_stub.sp has no $cell"
    }
    file mkdir build/tests
    set path build/tests/modes_stub_without_$cell.sp
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test modes_missing_cell {
    foreach cell {modesel4 foot_x4 inv_x1} {
        set deck [modes_stub_deck {} benches/modes.sp [modes_stub_without $cell]]
        refuses "*unknown subckt*$cell*" {spice::run build/tests/modes_missing_$cell $deck}
    }
}

# the bench's own output with one figure dropped or garbled
test modes_figures_missing_or_garbled {
    set output [modes_stub_run modes_output {offset_01 1e-3}]
    spice::figures $output $::modes_all
    foreach name {vg_error_11_mv leak_dream_over_snore snore_wake_ns gmin_shift_mv gap_spread_pct
        sleep_wake_select_ns wake_select_inversions} {
        set kept [join [lsearch -all -inline -not -regexp [split $output "\n"] "^\\s*$name\\s*="] "\n"]
        refuses "*figure $name not printed*" {spice::figures $kept $::modes_all}
        foreach value {nan(0x1) nan 1.0mV {}} {
            set garbled [regsub -line "^(\\s*$name\\s*=).*\$" $output "\\1 $value"]
            refuses "*figure $name is '$value', not a number*" {spice::figures $garbled $::modes_all}
        }
    }
}
