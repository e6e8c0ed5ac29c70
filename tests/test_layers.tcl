# implant and marker bands of the built cells, as the template draws them with mask hints

proc bands {cell layer} {
    set out {}
    foreach line [split [exec python3 tests/layers.py build/gds/$cell.gds] "\n"] {
        if {[lindex $line 0] eq $layer} {
            lappend out [lrange $line 1 end]
        }
    }
    return [lsort -real -index 1 $out]
}

test layers_logic_cell_bands {
    equal {{0.000 0.000 1.380 2.600}} [bands inv_x1 NSDM]
    equal {{0.000 2.600 1.380 5.440}} [bands inv_x1 PSDM]
    equal {{0.000 2.545 1.380 5.440}} [bands inv_x1 HVTP]
    equal {{0.000 0.000 1.380 0.270} {0.000 2.215 1.380 2.585}} [bands inv_x1 NPC]
}

test layers_tap_islands {
    equal {{0.000 0.000 0.460 0.380} {0.000 2.220 0.460 2.600} {0.000 2.980 0.460 5.060}} [bands tap NSDM]
    equal {{0.000 0.380 0.460 2.220} {0.000 2.600 0.460 2.980} {0.000 5.060 0.460 5.440}} [bands tap PSDM]
    equal {{-0.040 2.390 0.500 5.630}} [bands tap NWELL]
}

test layers_footer_npc_to_the_edge {
    equal {{0.000 0.000 3.220 0.460} {0.000 2.140 3.220 2.585}} [bands foot_x4 NPC]
}
