source char/datasheet.tcl
source tests/lib/spice.tcl

# modesel4's V1 to VG rise at tt_085C_1v80 against benches/hand/modesel4_v1_edge.sp. The rise is
# negative and the fall positive, so 5 % catches a swapped edge or a factor of 2. The sources'
# charges must add up to the load's.
test modesel4_v1_edge_by_second_simulation {
    set names {vpwr_charge_fc vss_charge_fc vvss_charge_fc vs1_charge_fc vs0_charge_fc vv1_charge_fc
        vv2_charge_fc load_charge_fc rise_energy_fj}
    set figures [spice::figures [spice::run build/tests/modesel4_v1_edge \
        [spice::wrap benches/hand/modesel4_v1_edge.sp {}]] $names]
    set view [sheet::cell_view [sheet::read_liberty lib/deepfooter_tt_085C_1v80.lib] modesel4]
    equal {0.12 0.03} [dict get $view reference]
    lassign [lsearch -inline -index 0 [dict get $view energies] V1] from to rise fall
    equal {V1 VG} [list $from $to]
    set ratio [expr {$rise * 1e3 / [dict get $figures rise_energy_fj]}]
    if {$ratio < 0.95 || $ratio > 1.05} {
        error "V1 to VG rising is [expr {$rise * 1e3}] fJ in the Liberty file and\
            [dict get $figures rise_energy_fj] fJ on the deck"
    }
    set delivered 0
    foreach name [lrange $names 0 6] {
        set delivered [expr {$delivered + [dict get $figures $name]}]
    }
    if {abs($delivered - [dict get $figures load_charge_fc]) > 0.5} {
        error "the sources deliver $delivered fC and the load takes [dict get $figures load_charge_fc] fC"
    }
}
