# gated inverter: one NMOS with its source on VVSS, one PMOS, three sites wide

namespace eval cells {}

proc cells::inv {params} {
    set wn [dict get $params wn]
    set wp [dict get $params wp]
    set l 0.15
    set sites 3
    frame::draw $sites
    frame::body_labels $sites

    set gate_x [template::pin_track 1]
    set n [devices::make nfet $wn $l 1 topc 0 botc 0]
    set p [devices::make pfet $wp $l 1 topc 0 botc 0]
    set half [expr {([lindex [dict get $n diff] 2] - [lindex [dict get $n diff] 0]) / 2.0}]
    set n [devices::place $n [expr {$gate_x - $half}] [expr {$template::nmos_top - $wn}]]
    set p [devices::place $p [expr {$gate_x - $half}] $template::pmos_bottom]

    # one gate from the NMOS to the PMOS through the contact row
    lassign [lindex [dict get $n gates] 0] gx1
    lassign [lindex [dict get $n gates] 0] - - gx2
    route::poly $gx1 $template::nmos_top $gx2 $template::pmos_bottom
    cells::gate_contact $gx1 [template::pin_track 0]

    # output: both drains on one li1 column, widened onto a pin track
    # a single finger is symmetric: the left column is taken as the source
    set nd [lindex [dict get $n contacts] 1]
    set pd [lindex [dict get $p contacts] 1]
    lassign $nd dx1 dy1 dx2
    lassign $pd - - - py2
    route::li $dx1 [expr {$dy1 - 0.08}] $dx2 [expr {$py2 + 0.08}]
    set ytrack [template::pin_track 2]
    set yx2 [expr {$ytrack + 0.085}]
    route::li $dx1 2.10 $yx2 2.70
    route::pin Y locali [expr {$ytrack - 0.085}] 2.10 $yx2 2.70 output signal

    # NMOS source down to the VVSS track
    lassign [lindex [dict get $n contacts] 0] sx1 sy1 sx2
    set sx [expr {($sx1 + $sx2) / 2.0}]
    route::stack_to_m2 $sx $template::vvss_y
    route::li $sx1 $template::vvss_y $sx2 $sy1

    # PMOS source up to the VPWR rail
    lassign [lindex [dict get $p contacts] 0] px1 - px2 py2
    set h $template::cell_height
    route::li $px1 $py2 $px2 [expr {$h - $template::edge_li}]
    route::mcon $px1 [expr {$h - 0.32}] $px2 [expr {$h - 0.15}]
    frame::order_ports {A Y VPWR VSS VVSS}
    return $sites
}

# poly contact on the contact row left of a gate, with its li1 run out to the pin track at pin_x
proc cells::gate_contact {gate_x1 pin_x} {
    set y $template::contact_row_y
    set c $template::licon_size
    set cx2 [expr {$gate_x1 - 0.04}]
    set cx1 [expr {$cx2 - $c}]
    route::poly [expr {$cx1 - 0.08}] [expr {$y - $c / 2.0 - 0.05}] $gate_x1 [expr {$y + $c / 2.0 + 0.05}]
    route::rect polycont $cx1 [expr {$y - $c / 2.0}] $cx2 [expr {$y + $c / 2.0}]
    set lx1 [expr {$pin_x - 0.085}]
    route::li $lx1 [expr {$y - $c / 2.0}] [expr {$cx2 + 0.08}] [expr {$y + $c / 2.0}]
    route::pin A locali $lx1 [expr {$y - $c / 2.0}] [expr {$pin_x + 0.085}] [expr {$y + $c / 2.0}] input signal
}
