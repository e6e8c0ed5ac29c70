# modesel4: always-on selector of the footer gate level
#   VG = S0 ? (S1 ? VDD : V1) : (S1 ? V2 : 0)
# two inverters make S1B and S0B; ML = S1 ? V2 : 0 and MH = S1 ? VDD : V1 come from a
# transmission gate and one rail device each, and a pair of transmission gates picks ML or MH.
# S0 drives the output gates, so that leaving Sleep (10 to 11) switches VG from ML to MH, which
# already sits at VDD, while leaving Dream or Snore waits for MH to rise.

namespace eval cells {
    # gate signal, N width, P width and contact side of each column, left to right
    variable modesel4_columns {
        {S1  0.65 1.00 left}
        {S1  1.00 2.00 left}
        {S1B 1.00 2.00 left}
        {S1B 1.00 2.00 right}
        {S0  1.00 2.00 left}
        {S0B 1.00 2.00 right}
        {S0  0.65 1.00 right}
    }
    variable modesel4_pitch 1.00
}

proc cells::modesel4 {params} {
    variable modesel4_columns
    variable modesel4_pitch
    set sites 16
    frame::draw $sites
    frame::body_labels $sites

    set x [template::pin_track 1]
    set i 1
    foreach spec $modesel4_columns {
        lassign $spec signal wn wp side
        set col($i) [column $x $wn $wp $side]
        set x [expr {$x + $modesel4_pitch}]
        incr i
    }
    foreach i {1 2 3 4 5 6 7} {
        foreach key {n_left n_right p_left p_right licon} {
            set $key$i [dict get $col($i) $key]
        }
        set g$i [dict get $col($i) x]
    }

    # columns of each device, as in the schematic
    #   1: N VSS|S1B  P VPWR|S1B    gate S1
    #   2: N V2|ML    P V1|MH       gate S1
    #   3: N ML|VSS   P MH|VPWR     gate S1B
    #   4: N V1|MH    P V2|ML       gate S1B
    #   5: N MH|VG    P ML|VG       gate S0
    #   6: N VG|ML    P VG|MH       gate S0B
    #   7: N S0B|VSS  P S0B|VPWR    gate S0

    # rails
    foreach column [list $n_left1 $n_right3 $n_right7] {
        to_vss $column
    }
    foreach column [list $p_left1 $p_right3 $p_right7] {
        to_vpwr $column
    }

    # inverter outputs through the contact row
    join_columns $n_right1 $p_right1
    join_columns $n_left7 $p_left7

    # nets shared by neighbouring columns, over the gap between their diffusions
    join_columns $n_right2 $n_left3
    join_columns $p_right2 $p_left3
    join_columns $n_right4 $n_left5
    join_columns $p_right4 $p_left5
    join_columns $n_right5 $n_left6
    lassign $n_right5 vx1 vy1
    lassign $p_left6 - - vx2 vy2
    route::li $vx1 [expr {$vy1 - 0.08}] $vx2 [expr {$vy2 + 0.08}]

    # routing tracks, in y
    set row $template::contact_row_y
    set cross 1.80
    set ml_low 1.19
    set select 3.10
    set mh_high 3.495
    set v2_high 3.89
    set ml_high 4.285
    set v1_high 4.68

    set x_ml [expr {($g2 + $g3) / 2.0}]
    set x_mh [expr {($g4 + $g5) / 2.0}]
    set x_v2 [devices::centre_x $n_left2]
    set x_v1 [devices::centre_x $n_left4]

    # S1: both S1 gates on met1 along the contact row
    set s1_a [devices::centre_x $licon1]
    set s1_b [devices::centre_x $licon2]
    route::contact $s1_a $row
    route::contact $s1_b $row
    route::hwire $row $s1_a $s1_b

    # S1B: inverter output up to the select track, down to both S1B gates
    set s1b_out [devices::centre_x $n_right1]
    route::contact $s1b_out $select
    set s1b_a [devices::centre_x $licon3]
    set s1b_b [devices::centre_x $licon4]
    route::hwire $select $s1b_out $s1b_b
    foreach xg [list $s1b_a $s1b_b] {
        route::contact $xg $row
        route::vwire $xg $row $select
    }

    # S0: both S0 gates over the select track
    set s0_a [devices::centre_x $licon5]
    set s0_b [expr {[lindex $licon7 2] + 0.055}]
    route::hwire $select $s0_a $s0_b
    foreach xg [list $s0_a $s0_b] {
        route::contact $xg $row
        route::vwire $xg $row $select
    }

    # S0B: inverter output to the S0B gate along the contact row
    set s0b_out [devices::centre_x $n_left7]
    set s0b_gate [devices::centre_x $licon6]
    route::contact $s0b_out $row
    route::contact $s0b_gate $row
    route::hwire $row $s0b_gate $s0b_out

    # ML: low side on met1, up to the high side over met2
    route::contact $x_ml $ml_low
    route::contact [devices::centre_x $n_right6] $ml_low
    route::hwire $ml_low $x_ml [devices::centre_x $n_right6]
    route::riser $x_ml $cross $ml_high
    route::contact $x_mh $ml_high
    route::hwire $ml_high $x_ml $x_mh

    # MH: from the low side up, across to both high side columns
    route::riser $x_mh $cross $mh_high
    route::contact $x_ml $mh_high
    route::contact [devices::centre_x $p_right6] $mh_high
    route::hwire $mh_high $x_ml [devices::centre_x $p_right6]

    # V2 and V1 cross from one column's NMOS to the other's PMOS
    route::riser $x_v2 $cross $v2_high
    route::contact [devices::centre_x $p_left4] $v2_high
    route::hwire $v2_high $x_v2 [devices::centre_x $p_left4]
    route::riser $x_v1 $cross $v1_high
    route::contact [devices::centre_x $p_left2] $v1_high
    route::hwire $v1_high [devices::centre_x $p_left2] $x_v1

    # pins
    set a1 [expr {[template::pin_track 0] - 0.085}]
    lassign $licon1 cx1 cy1 cx2 cy2
    route::li $a1 $cy1 $cx2 $cy2
    route::pin S1 locali $a1 $cy1 [expr {$a1 + 0.17}] $cy2 input signal
    set s0_track [template::pin_track 15]
    lassign $licon7 cx1 cy1 cx2 cy2
    route::li $cx1 $cy1 [expr {$s0_track + 0.085}] $cy2
    route::pin S0 locali [expr {$s0_track - 0.085}] $cy1 [expr {$s0_track + 0.085}] $cy2 input signal
    set pin_x [template::pin_track 7]
    li_pin V2 $p_left4 $pin_x input signal
    li_pin V1 $n_left4 $pin_x input signal
    set vg_track [template::pin_track 11]
    route::pin VG locali [expr {$vg_track - 0.085}] 2.20 [expr {$vg_track + 0.085}] 2.60 output signal

    frame::order_ports {S1 S0 V1 V2 VG VPWR VSS VVSS}
    return $sites
}
