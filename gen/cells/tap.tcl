# tap: ptap under VSS, ntap under VPWR, one site wide

namespace eval cells {}

proc cells::tap {params} {
    set sites $template::tap_sites
    frame::draw $sites tap
    set x1 [expr {[template::pin_track 0] - 0.085}]
    set x2 [expr {$x1 + 0.17}]
    set h $template::cell_height
    set edge $template::edge_li

    # ptap and ntap 0.125 inside their implant islands
    set b $template::tap_implant_band
    set pbottom [expr {$b + 0.125}]
    set ptop [expr {$template::implant_edge - $b - 0.125}]
    route::rect psubdiff $x1 $pbottom $x2 $ptop
    route::rect psubdiffcont $x1 [expr {$pbottom + 0.12}] $x2 [expr {$ptop - 0.12}]
    route::li $x1 $edge $x2 [expr {$ptop - 0.04}]
    route::mcon $x1 0.15 $x2 0.32

    set nbottom [expr {$template::implant_edge + $b + 0.125}]
    set ntop [expr {$h - $b - 0.125}]
    route::rect nsubdiff $x1 $nbottom $x2 $ntop
    route::rect nsubdiffcont $x1 [expr {$nbottom + 0.12}] $x2 [expr {$ntop - 0.12}]
    route::li $x1 [expr {$nbottom + 0.04}] $x2 [expr {$h - $edge}]
    route::mcon $x1 [expr {$h - 0.32}] $x2 [expr {$h - 0.15}]
    frame::order_ports {VPWR VSS VVSS}
    return $sites
}
