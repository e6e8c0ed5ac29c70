# wires, contacts and via stacks, in um; magic's internal grid is 5 nm

namespace eval route {
    variable grid 0.005

    # kit rules used to size contacts and their landings
    variable mcon_size 0.17
    variable mcon_m1_side 0.03
    variable mcon_m1_end 0.06
    variable via1_drawn 0.26
    variable via1_m_end 0.03
    variable li_contact_end 0.08
}

proc route::i {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc route::um {internal} {
    variable grid
    return [expr {$internal * $grid}]
}

proc route::setbox {x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
}

proc route::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc route::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc route::m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc route::m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc route::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }

# mcon over a li1 area, with its met1 landing longer in y
proc route::mcon {x1 y1 x2 y2} {
    variable mcon_m1_side
    variable mcon_m1_end
    rect mcon $x1 $y1 $x2 $y2
    m1 [expr {$x1 - $mcon_m1_side}] [expr {$y1 - $mcon_m1_end}] \
        [expr {$x2 + $mcon_m1_side}] [expr {$y2 + $mcon_m1_end}]
}

# via1 cuts centred on (x, y), the drawn area holding as many cuts as fit in height
proc route::via1 {x y {height 0.26}} {
    variable via1_drawn
    variable via1_m_end
    set hx [expr {$via1_drawn / 2.0}]
    set hy [expr {$height / 2.0}]
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    m1 [expr {$x - $hx}] [expr {$y - $hy - $via1_m_end}] \
        [expr {$x + $hx}] [expr {$y + $hy + $via1_m_end}]
}

# li1 to met2 at (x, y): one mcon and one via1 on a met1 landing
proc route::stack_to_m2 {x y} {
    variable mcon_size
    set h [expr {$mcon_size / 2.0}]
    li [expr {$x - $h}] [expr {$y - $h - 0.08}] [expr {$x + $h}] [expr {$y + $h + 0.08}]
    mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    via1 $x $y
}

# port label on a drawn shape
proc route::pin {name layer x1 y1 x2 y2 class use} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class $class
    port use $use
}

# mcon on li1 at (x, y) with its met1 landing
proc route::contact {x y} {
    variable mcon_size
    set h [expr {$mcon_size / 2.0}]
    li [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    m1 [expr {$x - $h - 0.06}] [expr {$y - $h - 0.03}] [expr {$x + $h + 0.06}] [expr {$y + $h + 0.03}]
}

# met1 wires between centre points, carried 0.07 past each end so that corners are square
proc route::hwire {y x1 x2} {
    m1 [expr {min($x1, $x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1, $x2) + 0.07}] [expr {$y + 0.07}]
}

proc route::vwire {x y1 y2} {
    m1 [expr {$x - 0.07}] [expr {min($y1, $y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# li1 contact at (x, low) up to met1 at (x, high) over met2
proc route::riser {x low high} {
    contact $x $low
    foreach y [list $low $high] {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    m2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $high
}
