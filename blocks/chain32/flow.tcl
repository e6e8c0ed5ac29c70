# the routed-block flow of chain32 and of the footer sweep; a block's settings file, SETTINGS
# (blocks/chain32/settings.tcl unless set), names its design, cells, footers, netlist, Liberty,
# rows and analog nets, and the flow is the same for every block
source blocks/chain32/rules.tcl

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# an input of the block, which must be readable before any is read
proc require {path} {
    if {![file readable $path]} {
        error "$::design: input $path is missing"
    }
}

set started [clock milliseconds]
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# floorplan in sites and rows of dfcore; a settings file sets row_count, or "auto" for as many
# rows as the footers fill
set row_sites 121
set margin_sites 10
set margin_rows 1
set tap_pitch 60
set tap_limit_um 27.6

# supply grid and VVSS joins
set grid_pitch_um 27.6
set grid_width_um 1.6
set grid_spacing_um 1.0
set grid_offset_um 20.0
set strap_width_um 1.2
set strap_clearance_um 0.5

set design ""
set lef_folders {build/lef}
set settings [setting SETTINGS blocks/chain32/settings.tcl]
if {![file readable $settings]} {
    error "flow: settings $settings are missing"
}
source $settings
foreach name {design build netlist cells footers liberty row_count analog_nets analog_pins} {
    if {![info exists $name]} {
        error "flow: $settings sets no $name"
    }
}

# a cell's LEF from the first of the settings' folders that holds it
proc cell_lef {cell} {
    foreach folder $::lef_folders {
        if {[file exists $folder/$cell.lef]} {
            return $folder/$cell.lef
        }
    }
    return [lindex $::lef_folders 0]/$cell.lef
}

# inputs; a block without Liberty links its cells from their LEF alone
foreach path [list $tech_lef build/lef/dfcore.lef {*}[lmap cell $cells {cell_lef $cell}] \
        {*}[expr {$liberty eq "" ? {} : [list $liberty]}] $netlist] {
    require $path
}
file mkdir $build

read_lef $tech_lef
read_lef build/lef/dfcore.lef
foreach cell $cells {
    read_lef [cell_lef $cell]
}
if {$liberty ne ""} {
    read_liberty $liberty
}
read_verilog $netlist
link_design $design

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
proc um {value} {
    return [expr {round($value * $::dbu)}]
}
proc master {name} {
    set found [$::db findMaster $name]
    if {$found eq "NULL" || $found eq ""} {
        error "$::design: no LEF macro $name"
    }
    return $found
}
proc layer {name} {
    return [$::tech findLayer $name]
}

set site [[master tap] getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]

# footers side by side between the taps, from the bottom row's first gap on; each goes into the
# first gap with room for it, widest first, and the flow stops if one fits in no gap
if {[llength $footers] == 0} {
    error "$design: $settings names no footer"
}
set footer_items {}
foreach name $footers {
    set placed 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getName] eq $name} {
            lappend footer_items [list [$instance getName] \
                [expr {[[$instance getMaster] getWidth] / $site_width}]]
            incr placed
        }
    }
    if {$placed == 0} {
        error "$design: the netlist has no $name"
    }
}
set row_gaps [tap_gaps [tap_sites $row_sites $tap_pitch]]
set gaps {}
for {set row 0} {$row < ($row_count eq "auto" ? [llength $footer_items] : $row_count)} {incr row} {
    lappend gaps {*}[lmap gap $row_gaps {lindex $gap 1}]
}
if {[catch {pack_footers $footer_items $gaps} footer_places]} {
    error "$design: $footer_places"
}
# two rows at least, because the met5 straps need 7.8 um of core height and one row has 5.44
if {$row_count eq "auto"} {
    set row_count [expr {max(2, [tcl::mathfunc::max {*}[lmap place $footer_places {lindex $place 1}]] \
        / [llength $row_gaps] + 1)}]
}

# floorplan
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_right [expr {$core_x + $row_sites * $site_width}]
set core_top [expr {$core_y + $row_count * $row_height}]
set die_right [expr {$core_right + $core_x}]
set die_top [expr {$core_top + $core_y}]
initialize_floorplan -site [$site getName] \
    -die_area [list 0 0 [expr {$die_right / double($dbu)}] [expr {$die_top / double($dbu)}]] \
    -core_area [list [expr {$core_x / double($dbu)}] [expr {$core_y / double($dbu)}] \
        [expr {$core_right / double($dbu)}] [expr {$core_top / double($dbu)}]]
if {[llength [$block getRows]] != $row_count} {
    error "$design: the floorplan has [llength [$block getRows]] rows, not $row_count"
}

make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

proc rows_by_height {} {
    return [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}} [$::block getRows]]
}

proc place_fixed {instance orient x y} {
    $instance setOrient $orient
    $instance setLocation $x $y
    $instance setPlacementStatus FIRM
}

# taps at both ends and every pitch of each row; tapcell would drop a tap
# whose site is taken and stagger the rest, so the footers come after them
set tap [master tap]
set count 0
foreach row [rows_by_height] {
    lassign [$row getOrigin] x y
    foreach index [tap_sites [$row getSiteCount] $tap_pitch] {
        set instance [odb::dbInst_create $block $tap tap_$count]
        place_fixed $instance [$row getOrient] [expr {$x + $index * $site_width}] $y
        incr count
    }
}

proc check_taps {} {
    set problems {}
    foreach row [rows_by_height] {
        set box [$row getBBox]
        set taps {}
        foreach instance [$::block getInsts] {
            set bounds [$instance getBBox]
            if {[[$instance getMaster] getName] eq "tap" && [$bounds yMin] == [$box yMin]} {
                lappend taps [list [$bounds xMin] [$bounds getDX]]
            }
        }
        lappend problems {*}[tap_problems [list [$row getName] [$box xMin] [$box xMax]] \
            $taps [um $::tap_limit_um]]
    }
    if {[llength $problems] > 0} {
        error "$::design: [join $problems {; }]"
    }
}
check_taps

# the footers where the packing put them
set footer_rows {}
foreach place $footer_places {
    lassign $place name gap offset
    set row [lindex [rows_by_height] [expr {$gap / [llength $row_gaps]}]]
    set first [lindex $row_gaps [expr {$gap % [llength $row_gaps]}] 0]
    lassign [$row getOrigin] x y
    place_fixed [$block findInst $name] [$row getOrient] [expr {$x + ($first + $offset) * $site_width}] $y
    if {$row ni $footer_rows} {
        lappend footer_rows $row
    }
}

# supplies
foreach {name type} {VPWR POWER VSS GROUND VVSS GROUND} {
    set net [$block findNet $name]
    if {$net eq "NULL" || $net eq ""} {
        set net [odb::dbNet_create $block $name]
    }
    $net setSpecial
    $net setSigType $type
    foreach bterm [$net getBTerms] {
        $bterm setSigType $type
    }
}
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VVSS -pin_pattern {^VVSS$} -ground
global_connect

# pins of the signal ports
place_pins -hor_layers met3 -ver_layers met4 -min_distance 2 -min_distance_in_tracks

# rails on the cells' own, straps on met4 and met5, pins on met5; VVSS is a
# ground by its LEF, so the domain names its nets
set_voltage_domain -name CORE -power VPWR -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width 0.96 -followpins
add_pdn_stripe -grid core -layer met4 -width $grid_width_um -spacing $grid_spacing_um \
    -pitch $grid_pitch_um -offset $grid_offset_um
add_pdn_stripe -grid core -layer met5 -width 1.6 -spacing 1.6 -pitch 10.88 -offset 3.0
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# VVSS joins: met4 straps halfway between the grid's pairs, with a via stack
# on every row's track, and a met3 strap over the footers of each footer row
# with a via2 on each drain column
proc vvss_track {row} {
    foreach mpin [[[master tap] findMTerm VVSS] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq "met2"} {
                set centre [expr {([$box yMin] + [$box yMax]) / 2}]
            }
        }
    }
    set bounds [$row getBBox]
    if {[$row getOrient] in {MX R180}} {
        return [expr {[$bounds yMax] - $centre}]
    }
    return [expr {[$bounds yMin] + $centre}]
}

proc drain_columns {instance} {
    set master [$instance getMaster]
    set bounds [$instance getBBox]
    set columns {}
    foreach mpin [[$master findMTerm VVSS] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] eq "met1"} {
                set centre [expr {([$box xMin] + [$box xMax]) / 2}]
                if {[$instance getOrient] in {MY R180}} {
                    set centre [expr {[$master getWidth] - $centre}]
                }
                lappend columns [expr {[$bounds xMin] + $centre}]
            }
        }
    }
    return [lsort -integer -unique $columns]
}

# two via2 cuts closer than their spacing would merge into one cut longer
# than via2 allows, so only the first of them is drawn
proc spaced {positions gap} {
    set kept {}
    foreach x [lsort -integer -unique $positions] {
        if {[llength $kept] == 0 || $x - [lindex $kept end] >= $gap} {
            lappend kept $x
        }
    }
    return $kept
}

proc join_vvss {} {
    set net [$::block findNet VVSS]
    set wire [odb::dbSWire_create $net ROUTED]
    set via2 [$::tech findVia M2M3_PR_R]
    set via3 [$::tech findVia M3M4_PR]
    set half_strap [expr {[um $::strap_width_um] / 2}]
    set pad_x [um 0.35]
    set pad_y [um 0.2]

    # the grid's offset places the centre of a pair's first stripe
    set first [expr {$::core_x + [um $::grid_offset_um] - [um $::grid_pitch_um] / 2 \
        + ([um $::grid_width_um] + [um $::grid_spacing_um]) / 2}]
    while {$first - [um $::grid_pitch_um] > $::core_x} {
        set first [expr {$first - [um $::grid_pitch_um]}]
    }
    set straps {}
    for {set x $first} {$x + $half_strap < $::core_right} {incr x [um $::grid_pitch_um]} {
        lappend straps $x
    }

    set columns {}
    foreach instance [$::block getInsts] {
        if {[[$instance getMaster] getName] in $::footers} {
            dict lappend columns [[$instance getBBox] yMin] {*}[drain_columns $instance]
        }
    }
    dict for {bottom found} $columns {
        dict set columns $bottom [lsort -integer $found]
    }

    foreach x $straps {
        odb::dbSBox_create $wire [layer met4] [expr {$x - $half_strap}] $::core_y \
            [expr {$x + $half_strap}] $::core_top STRIPE
    }
    foreach row [$::block getRows] {
        set y [vvss_track $row]
        set cuts $straps
        if {[dict exists $columns [[$row getBBox] yMin]]} {
            set cuts [concat [dict get $columns [[$row getBBox] yMin]] $straps]
        }
        foreach x [spaced $cuts [um 0.4]] {
            odb::dbSBox_create $wire $via2 $x $y STRIPE
        }
        foreach x $straps {
            odb::dbSBox_create $wire [layer met3] [expr {$x - $pad_x}] [expr {$y - $pad_y}] \
                [expr {$x + $pad_x}] [expr {$y + $pad_y}] STRIPE
            odb::dbSBox_create $wire $via3 $x $y STRIPE
        }
    }
    foreach row $::footer_rows {
        set y [vvss_track $row]
        set found [dict get $columns [[$row getBBox] yMin]]
        odb::dbSBox_create $wire [layer met3] [expr {[lindex $found 0] - $pad_y}] [expr {$y - $pad_y}] \
            [expr {[lindex $found end] + $pad_y}] [expr {$y + $pad_y}] STRIPE
    }
}

# every VVSS shape on met2 to met4 keeps the clearance from the other supply
# nets' shapes, because detailed_route does not check two fixed shapes
proc layer_boxes {net names} {
    set boxes {}
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} {
                    set via [$box getBlockVia]
                }
                lassign [$box getViaXY] x y
                foreach part [$via getBoxes] {
                    set name [[$part getTechLayer] getName]
                    if {$name in $names} {
                        lappend boxes [list $name [expr {$x + [$part xMin]}] [expr {$y + [$part yMin]}] \
                            [expr {$x + [$part xMax]}] [expr {$y + [$part yMax]}]]
                    }
                }
            } elseif {[[$box getTechLayer] getName] in $names} {
                lappend boxes [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    return $boxes
}

proc check_clearance {} {
    set layers {met2 met3 met4}
    set ours [layer_boxes [$::block findNet VVSS] $layers]
    set theirs [concat [layer_boxes [$::block findNet VPWR] $layers] [layer_boxes [$::block findNet VSS] $layers]]
    set limit [um $::strap_clearance_um]
    foreach a $ours {
        lassign $a layer ax0 ay0 ax1 ay1
        foreach b $theirs {
            lassign $b other bx0 by0 bx1 by1
            if {$other ne $layer} {
                continue
            }
            set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
            set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
            if {hypot($dx, $dy) < $limit} {
                error "$::design: VVSS on $layer at [expr {$ax0 / double($::dbu)}] [expr {$ay0 / double($::dbu)}] lies within $::strap_clearance_um um of another supply"
            }
        }
    }
}

join_vvss
check_clearance

# placement; the analog nets keep their pins, so no buffer may appear on them, and a block
# whose every cell is placed already has no placement
set_dont_touch [get_nets $analog_nets]
set unplaced 0
foreach instance [$block getInsts] {
    if {![$instance isPlaced]} {
        incr unplaced
    }
}
if {$unplaced > 0} {
    global_placement -density 0.5
    detailed_placement
}

proc check_analog {} {
    set connections {}
    foreach name $::analog_nets {
        set net [$::block findNet $name]
        if {$net eq "NULL" || $net eq ""} {
            continue
        }
        foreach iterm [$net getITerms] {
            set instance [$iterm getInst]
            lappend connections [list [$instance getName] [[$instance getMaster] getName] \
                [[$iterm getMTerm] getName] $name]
        }
    }
    foreach instance [$::block getInsts] {
        set master [[$instance getMaster] getName]
        if {![dict exists $::analog_pins $master]} {
            continue
        }
        foreach pin [dict keys [dict get $::analog_pins $master]] {
            set net [[$instance findITerm $pin] getNet]
            lappend connections [list [$instance getName] $master $pin \
                [expr {$net eq "NULL" || $net eq "" ? "(none)" : [$net getName]}]]
        }
    }
    set problems [analog_problems $::analog_nets $::analog_pins $connections]
    if {[llength $problems] > 0} {
        error "$::design: [join $problems {; }]"
    }
}
check_analog

# repair of slew, capacitance and fanout; the flow knows no power domains, so a buffer that
# repair_design inserts could land on an always-on net as a gated cell, and the flow stops
# on any, naming it
proc instance_names {} {
    return [lsort [lmap instance [$::block getInsts] {$instance getName}]]
}
if {$liberty ne ""} {
    set before [instance_names]
    set_wire_rc -signal -layer met2
    repair_design
    set inserted {}
    foreach name [instance_names] {
        if {[lsearch -sorted -exact $before $name] < 0} {
            lappend inserted $name
        }
    }
    if {[llength $inserted] > 0} {
        error "$design: repair_design inserted [join $inserted {, }]; a buffer must be placed by hand in its own power domain"
    }
    puts "$design: repair_design inserted no cell"
    detailed_placement
}
check_analog

# fill, then the supplies of the new cells
filler_placement fill
global_connect
check_placement -verbose
check_taps

# routing; li1 serves only the pins
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $build/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
check_analog
check_taps

write_db $build/$design.odb
write_def $build/$design.def
if {$violations > 0} {
    error "$design: detailed_route left $violations violations, listed in $build/route_drc.rpt"
}
puts [format "%s: flow took %.1f s" $design [expr {([clock milliseconds] - $started) / 1000.0}]]
