# gated inverter: one NMOS with its source on VVSS, one PMOS, three sites wide

namespace eval cells {}

proc cells::inv {params} {
    set wn [dict get $params wn]
    set wp [dict get $params wp]
    set sites 3
    frame::draw $sites
    frame::body_labels $sites

    # a single finger is symmetric: its left column is the source
    set col [column [template::pin_track 1] $wn $wp left]

    # input from the gate contact out to the first pin track
    lassign [dict get $col licon] cx1 cy1 cx2 cy2
    set a1 [expr {[template::pin_track 0] - 0.085}]
    route::li $a1 $cy1 $cx2 $cy2
    route::pin A locali $a1 $cy1 [expr {$a1 + 0.17}] $cy2 input signal

    # output: both drains on one li1 column, widened onto the third pin track
    lassign [dict get $col n_right] dx1 dy1 dx2
    lassign [dict get $col p_right] - - - py2
    route::li $dx1 [expr {$dy1 - 0.08}] $dx2 [expr {$py2 + 0.08}]
    set ytrack [template::pin_track 2]
    set yx2 [expr {$ytrack + 0.085}]
    route::li $dx1 2.10 $yx2 2.70
    route::pin Y locali [expr {$ytrack - 0.085}] 2.10 $yx2 2.70 output signal

    # NMOS source down to the VVSS track
    lassign [dict get $col n_left] sx1 sy1 sx2
    set sx [expr {($sx1 + $sx2) / 2.0}]
    route::stack_to_m2 $sx $template::vvss_y
    route::li $sx1 $template::vvss_y $sx2 $sy1

    to_vpwr [dict get $col p_left]
    frame::order_ports {A Y VPWR VSS VVSS}
    return $sites
}
