# the figures that benches/modes.sp prints

set modes_figures {vg_error_mv vg_error_00_mv vg_error_01_mv vg_error_10_mv vg_error_11_mv}
set modes_names {snore dream sleep active}
set modes_mode_figures {leak_pa vg_v vvss_v wake_from_v wake_ns wake_energy_fj wake_charge_fc resupply_fj}
set modes_ratios {leak_dream_over_snore leak_sleep_over_dream leak_active_over_sleep
    wake_snore_over_dream wake_dream_over_sleep}
set modes_all [concat $modes_figures $modes_ratios \
    {wake_sleep_ns leak_inversions wake_inversions gmin_shift_mv gap_spread_pct} \
    {snore_wake_select_ns dream_wake_select_ns sleep_wake_select_ns wake_select_inversions} \
    [concat {*}[lmap mode $modes_names {lmap figure $modes_mode_figures {string cat $mode _ $figure}}]]]
