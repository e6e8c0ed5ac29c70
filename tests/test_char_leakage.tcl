source tests/lib/spice.tcl
source char/cells.tcl
source char/deck.tcl
source char/liberty.tcl

# foot_x16 with G high at tt_085C_1v80 against its devices' own gate currents. The models carry
# no gate tunnelling and every junction sits at 0 V, so the deck's figure is 0, and the
# supplies' figure is round-off well inside the resolution.
test char_footer_on_leakage_by_second_simulation {
    if {[catch {exec signoff extract signoff/deepfooter.toml foot_x16 2>@1} message]} {
        error "signoff extract failed: $message"
    }
    set text [spice::read_text build/lib/deepfooter_tt_085C_1v80.lib]
    set start [string first "  cell (foot_x16) \{" $text]
    if {$start < 0} {
        error "no foot_x16 in the Liberty file"
    }
    set cell [string range $text $start [string first "\n  \}\n" $text $start]]
    if {![regexp {when : "G";\s*value : ([^;]*);} $cell -> liberty] || ![string is double -strict $liberty]} {
        error "no leakage of foot_x16 when G"
    }

    set figures [spice::figures [spice::run build/tests/char_leakage \
        [spice::wrap benches/hand/footer_on_leakage.sp {}]] {devices_nw supplies_nw}]
    set resolution [char::leakage_resolution 1.8]
    puts [format "  Liberty %g nW, devices %g nW, supplies %g nW, resolution %g nW" \
        $liberty [dict get $figures devices_nw] [dict get $figures supplies_nw] $resolution]
    foreach {name value} [list "the supplies' figure" [dict get $figures supplies_nw] \
        "Liberty's figure against the devices'" [expr {$liberty - [dict get $figures devices_nw]}]] {
        if {abs($value) > $resolution} {
            error "$name is $value nW, outside the resolution of $resolution nW"
        }
    }
}
