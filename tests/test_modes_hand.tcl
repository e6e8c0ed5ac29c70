source tests/lib/spice.tcl
source tests/lib/extract.tcl
source tests/lib/modes.tcl

# figures of the modes bench that no sign-off check simulates again, at tt_085C_1v80 on the
# extracted cells, each against a second simulation

proc modes_extracted_figures {} {
    global modes_extracted
    if {[info exists modes_extracted]} {
        return $modes_extracted
    }
    set netlists [extract_cells build/tests/modes_hand_cells {modesel4 foot_x4 inv_x1}]
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8"] \
        [lmap cell {modesel4 foot_x4 inv_x1} {string cat ".include " [file normalize $netlists/$cell.spice]}]]
    set modes_extracted [spice::figures [spice::run build/tests/modes_hand [spice::wrap benches/modes.sp $header]] \
        $::modes_all]
    return $modes_extracted
}

proc modes_ratio_within {name ratio low high} {
    if {$ratio < $low || $ratio > $high} {
        error [format "%s is %.3f, outside %.2f to %.2f" $name $ratio $low $high]
    }
}

# the Active-mode footer gate error against leakage times on-resistance
test modes_active_error_by_hand {
    set bench [modes_extracted_figures]
    set devices [spice::figures [spice::run build/tests/modes_hand_devices [spice::wrap benches/hand/modes_active_error.sp {}]] \
        {r_on_ohm leak_vg_a leak_mh_a}]

    # VG sits two on pfets below VDD carrying VG's leakage, and one more carrying MH's
    set r [dict get $devices r_on_ohm]
    set by_hand [expr {1000 * ([dict get $devices leak_vg_a] * 2 * $r + [dict get $devices leak_mh_a] * $r)}]
    set measured [dict get $bench vg_error_11_mv]
    set ratio [expr {$measured / $by_hand}]
    puts [format "  Active error: bench %.3g mV, leakage times on-resistance %.3g mV, ratio %.2f" $measured $by_hand $ratio]
    modes_ratio_within "Active error over the hand calculation" $ratio 0.75 1.9
}

# Active leakage against the off-currents of bare devices: the load's 39 inverters with their input
# high leak through the pfet, the other 38 through the nfet
test modes_active_leakage_by_hand {
    set bench [modes_extracted_figures]
    set devices [spice::figures [spice::run_file build/tests/modes_hand_leakage benches/hand/modes_active_leakage.sp] \
        {pfet_off_pa nfet_off_pa}]
    set by_hand [expr {39 * [dict get $devices pfet_off_pa] + 38 * [dict get $devices nfet_off_pa]}]
    set measured [dict get $bench active_leak_pa]
    set ratio [expr {$measured / $by_hand}]
    puts [format "  Active leakage: bench %.1f pA, 39 pfets and 38 nfets off %.1f pA, ratio %.3f" $measured $by_hand $ratio]
    # the drawn drains add junction leakage that the bare devices lack, and nothing takes channel
    # current away; a factor of 2 either way must fail
    modes_ratio_within "Active leakage over the bare devices'" $ratio 0.95 1.5
}

# wake-up from Snore against C dV / I, with C the footer's wake-up charge over the VVSS swing and
# I the on-current of foot_x4 with its gate at VDD over the same swing
test modes_snore_wake_by_hand {
    set bench [modes_extracted_figures]
    set top [dict get $bench snore_wake_from_v]
    set header [concat [spice::models tt] [list ".temp 85" ".param vdd=1.8" ".param swing_top=$top" \
        ".include [file normalize build/tests/modes_hand_cells/extracted/foot_x4.spice]"]]
    set footer [spice::figures [spice::run build/tests/modes_hand_footer [spice::wrap benches/hand/modes_footer_on.sp $header]] \
        {on_current_ua}]
    set swing [expr {$top - 0.01}]
    set load_ff [expr {[dict get $bench snore_wake_charge_fc] / $swing}]
    set by_hand [expr {$load_ff * 1e-15 * $swing / ([dict get $footer on_current_ua] * 1e-6) * 1e9}]
    set measured [dict get $bench snore_wake_ns]
    set ratio [expr {$measured / $by_hand}]
    puts [format "  Snore wake-up: bench %.4f ns, %.1f fF times %.3f V over %.1f uA %.4f ns, ratio %.3f" \
        $measured $load_ff $swing [dict get $footer on_current_ua] $by_hand $ratio]
    # the hand calculation holds the gate at VDD, while the bench's gate is still rising from
    # VDD/2 at the start of the window, so the bench is the slower; a factor of 2 either way must fail
    modes_ratio_within "Snore wake-up over C dV / I" $ratio 1.0 1.9
}

# footer energy from Snore against the charge taken down the swing, Q (V + 10 mV) / 2 for a
# constant capacitance
test modes_snore_energy_by_hand {
    set bench [modes_extracted_figures]
    set by_hand [expr {[dict get $bench snore_wake_charge_fc] * ([dict get $bench snore_wake_from_v] + 0.01) / 2}]
    set measured [dict get $bench snore_wake_energy_fj]
    set ratio [expr {$measured / $by_hand}]
    puts [format "  Snore wake-up energy: bench %.2f fJ, Q (V + 10 mV) / 2 %.2f fJ, ratio %.3f" $measured $by_hand $ratio]
    # junction capacitance grows as VVSS falls, so more of the charge leaves at low voltage and the
    # bench is the lower; a factor of 2 either way must fail
    modes_ratio_within "Snore wake-up energy over Q (V + 10 mV) / 2" $ratio 0.75 1.05
}
