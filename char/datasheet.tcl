source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval sheet {
    # columns of the sizing guide's table of footers under the load, in its order
    variable load_columns {
        "width (um)"
        "share of the load's NMOS (%)"
        "delay penalty, input falling (%)"
        "delay penalty, input rising (%)"
        "peak current (uA)"
        "bounce (mV)"
        "Snore VVSS (mV)"
        "wake-up (ns)"
    }

    variable summaries {
        tap "ptap to VSS and ntap to VPWR, one site wide"
        fill "rails, wells, implants and the VVSS track, one site wide"
        inv_x1 "gated inverter, NMOS source on VVSS"
        modesel4 "always-on selector of the footer gate level: 0 V, V1, V2 or VPWR from S1 and S0"
        buf_x4 "gated buffer, NMOS sources on VVSS"
        aobuf_x4 "always-on buffer, NMOS sources on VSS"
        tie "always-on tie cell, HI at VPWR and LO at VSS from a cross-coupled pair"
        iso_x1 "always-on isolation cell, X = A & E, which draws no current from A at any level while E is low"
    }

    # units in which the Liberty files are read
    variable units {
        time_unit 1ns
        voltage_unit 1V
        current_unit 1mA
        leakage_power_unit 1nW
    }

    variable modes {Sleep Dream Snore}
    variable arc_tables {cell_rise cell_fall rise_transition fall_transition}

    # VVSS at which Ron is read from the footer's dc_current table, V
    variable ron_vvss 0.05

    # the sign-off configuration whose open specification rows the footers and modesel4 list
    variable config deepfooter
    variable spec_pages {modesel4}
}

proc sheet::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# tcl reads nan and inf as numbers, so the form of a number is matched instead
proc sheet::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

proc sheet::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# liberty

proc sheet::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set pattern {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+}
    set tokens {}
    set end 0
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range first last
        if {[string trim [string range $text $end [expr {$first - 1}]]] ne ""} {
            error "unreadable text '[string range $text $end [expr {$first - 1}]]'"
        }
        lappend tokens [string range $text $first $last]
        set end [expr {$last + 1}]
    }
    if {[string trim [string range $text $end end]] ne ""} {
        error "unreadable text '[string range $text $end end]'"
    }
    return $tokens
}

proc sheet::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# statements of a group body: {attribute NAME VALUE}, {complex NAME ARGUMENTS} and
# {group NAME ARGUMENTS BODY}
proc sheet::statements {tokens position_name inside} {
    upvar 1 $position_name i
    set result {}
    set count [llength $tokens]
    while {$i < $count} {
        set name [lindex $tokens $i]
        if {$name eq "\}" && $inside} {
            incr i
            return $result
        }
        if {[regexp {^[(){}:;,"]} $name]} {
            error "'$name' where a statement should start"
        }
        incr i
        set next [lindex $tokens $i]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$i + 1}]]
            if {[lindex $tokens [expr {$i + 2}]] ne ";"} {
                error "attribute $name is not closed by ;"
            }
            incr i 3
            lappend result [list attribute $name [unquote $value]]
        } elseif {$next eq "("} {
            incr i
            set arguments {}
            while {[lindex $tokens $i] ne ")"} {
                if {$i >= $count} {
                    error "arguments of $name are not closed"
                }
                set token [lindex $tokens $i]
                if {$token ne ","} {
                    lappend arguments [unquote $token]
                }
                incr i
            }
            incr i
            set next [lindex $tokens $i]
            incr i
            if {$next eq "\{"} {
                lappend result [list group $name $arguments [statements $tokens i 1]]
            } elseif {$next eq ";"} {
                lappend result [list complex $name $arguments]
            } else {
                error "$name (...) is followed by '$next'"
            }
        } else {
            error "$name is followed by '$next'"
        }
    }
    if {$inside} {
        error "a group is not closed"
    }
    return $result
}

proc sheet::groups {body kind} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind} {
            lappend found [lrange $statement 2 3]
        }
    }
    return $found
}

proc sheet::attribute {body name args} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            lappend found [lindex $statement 2]
        }
    }
    if {[llength $found] > 1} {
        error "attribute $name given [llength $found] times"
    }
    if {[llength $found] == 0} {
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        error "no attribute $name"
    }
    return [lindex $found 0]
}

proc sheet::complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

proc sheet::numbers {text what} {
    return [lmap value [split $text ,] {number [string trim $value] $what}]
}

proc sheet::read_liberty {path} {
    variable units
    set text [read_text $path]
    set position 0
    if {[catch {statements [tokens $text] position 0} top]} {
        error "$path: $top"
    }
    set libraries [groups $top library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] libraries"
    }
    set body [lindex $libraries 0 1]
    dict for {unit value} $units {
        if {[attribute $body $unit] ne $value} {
            error "$path gives $unit as [attribute $body $unit], where $value is read"
        }
    }
    set conditions [groups $body operating_conditions]
    if {[llength $conditions] != 1} {
        error "$path holds [llength $conditions] operating conditions"
    }
    lassign [lindex $conditions 0] arguments conditions_body
    set corner [lindex $arguments 0]
    set vdd [number [attribute $conditions_body voltage] "voltage of $corner"]
    set templates [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach group [groups $body $kind] {
            lassign $group arguments template
            dict set templates [lindex $arguments 0] [dict create \
                variable_1 [attribute $template variable_1 ""] \
                variable_2 [attribute $template variable_2 ""] \
                index_1 [numbers [lindex [complex $template index_1] 0] "index_1 of [lindex $arguments 0]"] \
                index_2 [numbers [lindex [complex $template index_2] 0] "index_2 of [lindex $arguments 0]"]]
        }
    }
    set cells [dict create]
    foreach group [groups $body cell] {
        dict set cells [lindex $group 0 0] [lindex $group 1]
    }
    return [dict create path $path corner $corner vdd $vdd templates $templates cells $cells]
}

# a table group of a cell with its indexes, from the group or its template
proc sheet::table {library group what} {
    lassign $group arguments body
    set name [lindex $arguments 0]
    if {![dict exists $library templates $name]} {
        error "$what names no template '$name'"
    }
    set template [dict get $library templates $name]
    foreach index {index_1 index_2} {
        set own [complex $body $index]
        if {$own ne ""} {
            dict set template $index [numbers [lindex $own 0] "$index of $what"]
        }
    }
    set rows [lmap row [complex $body values] {numbers $row "an entry of $what"}]
    if {[llength $rows] != [llength [dict get $template index_1]]} {
        error "$what has [llength $rows] rows for [llength [dict get $template index_1]] entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $template index_2]]} {
            error "$what has a row of [llength $row] entries for [llength [dict get $template index_2]] of index_2"
        }
    }
    dict set template rows $rows
    return $template
}

# the third input transition and the third load, as in the Verilog models
proc sheet::reference {table what} {
    foreach index {index_1 index_2} {
        if {[llength [dict get $table $index]] < 3} {
            error "$what has [llength [dict get $table $index]] entries of $index, and the reference point is the third"
        }
    }
    return [list [lindex [dict get $table index_1] 2] [lindex [dict get $table index_2] 2] \
        [lindex [dict get $table rows] 2 2]]
}

# figures of one cell at one corner
proc sheet::cell_view {library name} {
    variable arc_tables
    set path [dict get $library path]
    if {![dict exists $library cells $name]} {
        error "$path holds no cell $name"
    }
    set body [dict get $library cells $name]
    set view [dict create corner [dict get $library corner] vdd [dict get $library vdd]]
    dict set view switch [expr {[attribute $body switch_cell_type ""] ne ""}]

    set pg [dict create]
    foreach group [groups $body pg_pin] {
        lassign $group arguments pin_body
        dict set pg [lindex $arguments 0] [dict create \
            type [attribute $pin_body pg_type] \
            switch_function [attribute $pin_body switch_function ""] \
            pg_function [attribute $pin_body pg_function ""]]
    }
    dict set view pg $pg

    set pins [dict create]
    set arcs {}
    set energies {}
    set reference ""
    foreach group [groups $body pin] {
        lassign $group arguments pin_body
        set pin [lindex $arguments 0]
        set what "pin $pin of $name in $path"
        set direction [attribute $pin_body direction]
        set capacitance ""
        if {$direction eq "input"} {
            set capacitance [number [attribute $pin_body capacitance] "capacitance of $what"]
        }
        dict set pins $pin [dict create direction $direction capacitance $capacitance \
            function [attribute $pin_body function ""] \
            analog [expr {[attribute $pin_body is_analog false] eq "true"}] \
            switch [expr {[attribute $pin_body switch_pin false] eq "true"}]]

        foreach timing [groups $pin_body timing] {
            set timing_body [lindex $timing 1]
            set from [attribute $timing_body related_pin]
            set figures [dict create]
            foreach kind $arc_tables {
                set found [groups $timing_body $kind]
                if {[llength $found] != 1} {
                    error "arc $from to $pin of $name in $path has [llength $found] $kind tables"
                }
                set table [table $library [lindex $found 0] "$kind of $from to $pin of $name in $path"]
                lassign [reference $table "$kind of $from to $pin of $name"] slew load value
                set point [list $slew $load]
                if {$reference eq ""} {
                    set reference $point
                } elseif {$reference ne $point} {
                    error "$name in $path has reference points $reference and $point"
                }
                dict set figures $kind [concat $value [span [concat {*}[dict get $table rows]]]]
            }
            lappend arcs [list $from $pin $figures]
        }

        foreach power [groups $pin_body internal_power] {
            set power_body [lindex $power 1]
            set from [attribute $power_body related_pin]
            set edges {}
            foreach kind {rise_power fall_power} {
                set found [groups $power_body $kind]
                if {[llength $found] != 1} {
                    error "internal power of $from to $pin of $name in $path has [llength $found] $kind tables"
                }
                set table [table $library [lindex $found 0] "$kind of $from to $pin of $name in $path"]
                lappend edges [lindex [reference $table "$kind of $from to $pin of $name"] 2]
            }
            lappend energies [list $from $pin {*}$edges]
        }
    }
    dict set view pins $pins
    dict set view arcs $arcs
    dict set view energies $energies
    dict set view reference $reference

    set mean [attribute $body cell_leakage_power ""]
    if {$mean ne ""} {
        set mean [number $mean "cell_leakage_power of $name in $path"]
    }
    dict set view leakage $mean
    set states {}
    foreach group [groups $body leakage_power] {
        set leakage_body [lindex $group 1]
        set when [attribute $leakage_body when]
        lappend states $when [number [attribute $leakage_body value] "leakage of $name when $when in $path"]
    }
    dict set view states $states

    if {[dict get $view switch]} {
        dict set view footer [footer_view $library $name $body $states]
    }
    return $view
}

# Ron from dc_current at G high and VVSS at ron_vvss, Ioff from the leakage with G low
proc sheet::footer_view {library name body states} {
    variable ron_vvss
    set path [dict get $library path]
    set vdd [dict get $library vdd]
    set found [groups $body dc_current]
    if {[llength $found] != 1} {
        error "footer $name in $path has [llength $found] dc_current tables"
    }
    set table [table $library [lindex $found 0] "dc_current of $name in $path"]
    if {[dict get $table variable_1] ne "input_voltage" || [dict get $table variable_2] ne "output_voltage"} {
        error "dc_current of $name in $path is not indexed by input_voltage and output_voltage"
    }
    set row [lsearch -exact -real [dict get $table index_1] $vdd]
    set column [lsearch -exact -real [dict get $table index_2] $ron_vvss]
    if {$row < 0 || $column < 0} {
        error "dc_current of $name in $path has no entry with G at $vdd V and VVSS at $ron_vvss V"
    }
    set current [lindex [dict get $table rows] $row $column]
    if {$current <= 0} {
        error "dc_current of $name in $path is $current mA with G at $vdd V and VVSS at $ron_vvss V"
    }
    if {![dict exists $states !G]} {
        error "footer $name in $path has no leakage with G low"
    }
    return [dict create ron [expr {$ron_vvss / ($current * 1e-3)}] \
        ioff [expr {[dict get $states !G] / $vdd * 1e3}]]
}

# lef

# lines of a LEF block from NAME's opening line to its END line
proc sheet::lef_block {lines keyword name} {
    set first [lsearch -regexp $lines "^\\s*$keyword\\s+$name\\s*\$"]
    if {$first < 0} {
        return ""
    }
    set last [lsearch -regexp -start $first $lines "^\\s*END\\s+$name\\s*\$"]
    if {$last < 0} {
        return ""
    }
    return [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
}

proc sheet::read_lef {folder name} {
    set path [file join $folder $name.lef]
    set macro [lef_block [split [read_text $path] "\n"] MACRO $name]
    if {[llength $macro] == 0} {
        error "$path holds no MACRO $name"
    }
    set size [lsearch -inline -regexp $macro {^\s*SIZE\s}]
    set site [lsearch -inline -regexp $macro {^\s*SITE\s}]
    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $size -> width height]} {
        error "MACRO $name in $path has no SIZE"
    }
    if {![regexp {^\s*SITE\s+(\S+)\s*;} $site -> site]} {
        error "MACRO $name in $path has no SITE"
    }
    set pins {}
    foreach line $macro {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
            set block [lef_block $macro PIN $pin]
            set direction [lsearch -inline -regexp $block {^\s*DIRECTION\s}]
            set use [lsearch -inline -regexp $block {^\s*USE\s}]
            if {![regexp {^\s*DIRECTION\s+(\S+)\s*;} $direction -> direction]
                    || ![regexp {^\s*USE\s+(\S+)\s*;} $use -> use]} {
                error "pin $pin of $name in $path has no DIRECTION or USE"
            }
            set layers {}
            foreach layer_line [lsearch -all -inline -regexp $block {^\s*LAYER\s}] {
                regexp {^\s*LAYER\s+(\S+)\s*;} $layer_line -> layer
                if {$layer ni $layers} {
                    lappend layers $layer
                }
            }
            lappend pins $pin [dict create direction [string tolower $direction] \
                use [string tolower $use] layers $layers]
        }
    }
    return [dict create path $path \
        width [number $width "width of $name in $path"] \
        height [number $height "height of $name in $path"] \
        site $site pins $pins]
}

proc sheet::site_width {folder site} {
    set path [file join $folder $site.lef]
    set block [lef_block [split [read_text $path] "\n"] SITE $site]
    set size [lsearch -inline -regexp $block {^\s*SIZE\s}]
    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $size -> width]} {
        error "$path holds no SITE $site with a SIZE"
    }
    return [number $width "width of site $site in $path"]
}

# restructured text

# list-tables of a page, each as its title, header and rows, and each row a list of cells
proc sheet::list_tables {path} {
    set tables {}
    set lines [split [read_text $path] "\n"]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        if {![regexp {^\.\. list-table::\s*(.*?)\s*$} [lindex $lines $i] -> title]} {
            continue
        }
        set rows {}
        incr i
        for {} {$i < $count} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^   \* - ?(.*)$} $line -> cell]} {
                lappend rows [list [string trim $cell]]
            } elseif {[regexp {^     - ?(.*)$} $line -> cell]} {
                if {[llength $rows] == 0} {
                    error "$path: table '$title' has a cell before its first row"
                }
                lset rows end [concat [lindex $rows end] [list [string trim $cell]]]
            } elseif {[regexp {^       (\S.*)$} $line -> more] && [llength $rows] > 0} {
                lset rows end end "[lindex $rows end end] [string trim $more]"
            } elseif {[regexp {^   :} $line] || [string trim $line] eq ""} {
                if {[string trim $line] eq "" && [llength $rows] > 0} {
                    break
                }
            } else {
                error "$path: table '$title' holds an unreadable line '$line'"
            }
        }
        if {[llength $rows] < 2} {
            error "$path: table '$title' has no rows"
        }
        set header [lindex $rows 0]
        foreach row [lrange $rows 1 end] {
            if {[llength $row] != [llength $header]} {
                error "$path: a row of table '$title' has [llength $row] cells for [llength $header] headings"
            }
        }
        lappend tables [list $title $header [lrange $rows 1 end]]
    }
    return $tables
}

# rows of a table as dicts keyed by the headings, which must all be there
proc sheet::table_rows {tables path title headings} {
    set found [lsearch -all -inline -exact -index 0 $tables $title]
    if {[llength $found] != 1} {
        error "$path has [llength $found] tables '$title'"
    }
    lassign [lindex $found 0] - header rows
    foreach heading $headings {
        if {$heading ni $header} {
            error "table '$title' of $path has no column '$heading'"
        }
    }
    return [lmap row $rows {
        set record [dict create]
        foreach heading $header cell $row {
            dict set record $heading $cell
        }
        set record
    }]
}

# one row of a table by the cells of its key columns, found exactly once
proc sheet::table_row {records path title key} {
    set found [lmap record $records {
        set match 1
        dict for {heading value} $key {
            if {[dict get $record $heading] ne $value} {
                set match 0
            }
        }
        if {!$match} {
            continue
        }
        set record
    }]
    if {[llength $found] != 1} {
        error "table '$title' of $path has [llength $found] rows of [join [dict values $key] {, }]"
    }
    return [lindex $found 0]
}

# figures of one footer at each corner from the sizing guide, each checked as a number and kept
# as printed there
proc sheet::sizing {path footer corners} {
    set tables [list_tables $path]
    set load_title "Footers under the switching load"
    variable load_columns
    set records [table_rows $tables $path $load_title [concat corner footer $load_columns]]
    set figures [dict create]
    foreach corner $corners {
        set record [table_row $records $path $load_title [dict create corner $corner footer $footer]]
        foreach column $load_columns {
            number [dict get $record $column] "'$column' of $footer at $corner in $path"
            dict set figures $corner $column [dict get $record $column]
        }
    }
    set rating_title "Average-current rating from the VVSS metal"
    set records [table_rows $tables $path $rating_title {footer "rating (mA)" "limited by"}]
    set record [table_row $records $path $rating_title [dict create footer $footer]]
    number [dict get $record "rating (mA)"] "rating of $footer in $path"
    if {[dict get $record "limited by"] eq ""} {
        error "rating of $footer in $path names no limit"
    }
    dict set figures rating [dict get $record "rating (mA)"]
    dict set figures limit [dict get $record "limited by"]
    return $figures
}

# states kept by the latch bench in each mode and corner: a count of 0 to 2, not settled or not
# counted
proc sheet::retention {path corners} {
    variable modes
    set title "State retention of the latch bench"
    set records [table_rows [list_tables $path] $path $title {corner mode "states retained" "VVSS (mV)"}]
    set kept [dict create]
    foreach corner $corners {
        foreach mode $modes {
            set record [table_row $records $path $title [dict create corner $corner mode $mode]]
            set count [dict get $record "states retained"]
            if {$count ni {0 1 2 "not settled" "not counted"}} {
                error "states retained in $mode at $corner in $path is '$count'"
            }
            number [dict get $record "VVSS (mV)"] "VVSS in $mode at $corner in $path"
            dict set kept $corner $mode [list $count [dict get $record "VVSS (mV)"]]
        }
    }
    return $kept
}

# A fragment's text before its first heading describes the cell under the summary, and its
# sections follow the generated ones. Both parts are taken as written.
proc sheet::read_notes {path} {
    set lines [split [string trimright [read_text $path]] "\n"]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set line [lindex $lines $i]
        set under [lindex $lines [expr {$i + 1}]]
        if {[string trim $line] ne "" && [regexp {^([-=~^"'`#*+])\1+$} $under]
                && [string length $under] >= [string length $line]} {
            if {[string index $under 0] eq "="} {
                error "$path holds a title '$line', where the page gives its own"
            }
            return [list [string trim [join [lrange $lines 0 [expr {$i - 1}]] "\n"] "\n"] \
                [join [lrange $lines $i end] "\n"]]
        }
    }
    return [list [string trim [join $lines "\n"] "\n"] ""]
}

# specification rows and open items

# line numbers and trimmed lines of a file, without blank lines and comments
proc sheet::content_lines {path} {
    set found {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend found $number $line
        }
    }
    return $found
}

# [[spec]] rows of a limits file in their order, each with its figure, bound, about and corners.
# Only single-line values are read: strings without escapes, numbers, booleans, arrays and
# inline tables.
proc sheet::read_limits {path} {
    set rows [dict create]
    set records {}
    set record ""
    foreach {number line} [content_lines $path] {
        if {[regexp {^(\[\[[A-Za-z0-9_.]+\]\]|\[[A-Za-z0-9_.]+\])$} $line]} {
            lappend records $record
            set record [expr {$line eq {[[spec]]} ? [dict create line $number] : ""}]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: unreadable line '$line'"
        }
        if {[regexp {^"([^"\\]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {
                set item [string trim $item]
                if {![regexp {^"([^"\\]*)"$} $item -> text]} {
                    error "$path:$number: unreadable item '$item' of $key"
                }
                set text
            }]
        } elseif {$value in {true false} || [regexp {^\{.*\}$} $value]} {
        } else {
            set value [number $value "$key at $path:$number"]
        }
        if {$record ne ""} {
            if {[dict exists $record $key]} {
                error "$path:$number: $key given twice"
            }
            dict set record $key $value
        }
    }
    lappend records $record

    foreach record $records {
        if {$record eq ""} {
            continue
        }
        set where "the row at $path:[dict get $record line]"
        foreach key {name figure} {
            if {![dict exists $record $key]} {
                error "$where has no $key"
            }
        }
        set name [dict get $record name]
        if {[dict exists $rows $name]} {
            error "$path gives row $name twice"
        }
        if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $record figure]]} {
            error "$where has figure '[dict get $record figure]', not BENCH.NAME"
        }
        set bounds {}
        foreach key {min max} {
            if {[dict exists $record $key]} {
                lappend bounds "$key [number [dict get $record $key] "$key of $name in $path"]"
            }
        }
        if {[llength $bounds] == 0} {
            error "$where has neither min nor max"
        }
        set limit [join $bounds ", "]
        if {[dict exists $record unit]} {
            append limit " [dict get $record unit]"
        }
        set about [expr {[dict exists $record about] ? [dict get $record about] : ""}]
        set corners [expr {[dict exists $record corners] ? [dict get $record corners] : ""}]
        dict set rows $name [dict create figure [dict get $record figure] limit $limit about $about \
            corners $corners]
    }
    return $rows
}

# rows of the specification that the open items list as missed, in the limits file's order; a
# row of a part that is not built yet says so and is left out
proc sheet::open_rows {pending limits} {
    variable config
    set rows [read_limits $limits]
    set open [dict create]
    foreach {number line} [content_lines $pending] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$pending:$number: '$line' is not a key and its reason"
        }
        set parts [split $key :]
        if {[lindex $parts 0] ne $config || [lindex $parts 1] ne "spec"} {
            continue
        }
        if {[string match "not built:*" $reason]} {
            continue
        }
        if {![string match "missed:*" $reason]} {
            error "$pending:$number: the reason of $key starts with neither 'missed:' nor 'not built:'"
        }
        set row [lindex $parts 2]
        if {[llength $parts] != 3 || ![regexp {^[A-Za-z0-9_]+$} $row]} {
            error "$pending:$number: $key names no single row of the specification"
        }
        if {![dict exists $rows $row]} {
            error "$pending:$number: $row is no row of $limits"
        }
        if {[dict exists $open $row]} {
            error "$pending:$number: $row is listed twice"
        }
        dict set open $row 1
    }
    set found {}
    dict for {row record} $rows {
        if {[dict exists $open $row]} {
            lappend found [dict merge [dict create row $row] $record]
        }
    }
    return $found
}

# page

proc sheet::list_table {header rows {title ""}} {
    set lines [list [string trimright ".. list-table:: $title"] "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    return [join $lines "\n"]
}

proc sheet::section {title} {
    return "$title\n[string repeat - [string length $title]]"
}

# words filled into lines of at most width characters
proc sheet::fill {text {width 100} {indent ""}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $indent$word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines "\n"]
}

proc sheet::series {items} {
    if {[llength $items] < 3} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc sheet::leakage_pw {value} {
    set value [expr {$value * 1e3}]
    if {$value != 0 && abs($value) < 1e-3} {
        return [format %.2e $value]
    }
    return [format %.3f $value]
}

proc sheet::summary {name} {
    variable summaries
    if {[dict exists $summaries $name]} {
        set text [dict get $summaries $name]
    } elseif {[regexp {^foot_x([0-9]+)$} $name -> fingers]} {
        set text "footer switch of $fingers fingers of nfet_01v8, W 1.50 um, L 0.15 um"
    } else {
        error "no summary of cell $name"
    }
    return "[string toupper [string index $text 0]][string range $text 1 end]."
}

# gated, always-on, physical or footer, which must agree across the corners
proc sheet::kind {name views} {
    set kinds [lsort -unique [lmap view $views {
        set primary ""
        dict for {pin pg} [dict get $view pg] {
            if {[dict get $pg type] eq "primary_ground"} {
                set primary $pin
            }
        }
        if {[dict get $view switch]} {
            set kind footer
        } elseif {$primary eq "VVSS"} {
            set kind gated
        } elseif {[dict size [dict get $view pins]] == 0} {
            set kind physical
        } else {
            set kind always-on
        }
    }]]
    if {[llength $kinds] != 1} {
        error "$name is $kinds at different corners"
    }
    return [lindex $kinds 0]
}

proc sheet::pin_use {name kind view pin lef_pin} {
    set pins [dict get $view pins]
    set pg [dict get $view pg]
    if {[dict exists $pins $pin]} {
        set uses [list signal]
        if {[dict get $pins $pin switch]} {
            set uses [list "switch pin"]
        }
        if {[dict get $pins $pin analog]} {
            lappend uses analog
        }
        return [join $uses ", "]
    }
    if {[dict exists $pg $pin]} {
        set type [dict get $pg $pin type]
        switch -- $type {
            primary_power {return "power"}
            primary_ground {return [expr {$kind eq "gated" ? "virtual ground" : "ground"}]}
            pwell {return "p-well, the NMOS body"}
            internal_ground {
                return "virtual ground, switched to [dict get $pg $pin pg_function]"
            }
        }
        return [string map {_ " "} $type]
    }
    if {[dict get $lef_pin use] eq "ground" && $pin eq "VVSS"} {
        return "feed-through on the VVSS track"
    }
    error "pin $pin of $name is in the LEF but not in the Liberty files"
}

# prose is filled to lines of 100 characters, so the words of a part are joined by single spaces
proc sheet::prose {text} {
    return [fill [regsub -all {\s+} [string trim $text] " "]]
}

proc sheet::corner_headings {corners form} {
    return [lmap corner $corners {format $form $corner}]
}

proc sheet::pins_part {name kind views lef} {
    set first [lindex $views 0]
    set corners [lmap view $views {dict get $view corner}]
    foreach pin [dict keys [dict get $first pins]] {
        if {![dict exists [dict get $lef pins] $pin]} {
            error "pin $pin of $name is in the Liberty files but not in [dict get $lef path]"
        }
    }
    set inputs [llength [lsearch -all -exact [lmap {pin record} [dict get $first pins] {
        dict get $record direction}] input]]
    set header {pin direction use layer}
    if {$inputs > 0} {
        lappend header {*}[corner_headings $corners "capacitance at %s (fF)"]
    }
    set rows {}
    foreach {pin lef_pin} [dict get $lef pins] {
        set row [list $pin [dict get $lef_pin direction] [pin_use $name $kind $first $pin $lef_pin] \
            [join [dict get $lef_pin layers] ", "]]
        foreach view $views {
            set capacitance ""
            if {[dict exists $view pins $pin]} {
                set direction [dict get $view pins $pin direction]
                if {$direction ne [dict get $lef_pin direction]} {
                    error "pin $pin of $name is $direction at [dict get $view corner] and\
                        [dict get $lef_pin direction] in [dict get $lef path]"
                }
                set capacitance [dict get $view pins $pin capacitance]
            }
            if {$inputs > 0 && $capacitance eq ""} {
                lappend row ""
            } elseif {$inputs > 0} {
                lappend row [format %.3f [expr {$capacitance * 1e3}]]
            }
        }
        lappend rows $row
    }
    set parts [list [section Pins] [list_table $header $rows]]
    if {$inputs > 0} {
        lappend parts [prose "Direction and layers are taken from the LEF view, and the use and\
            capacitance from the Liberty files."]
    } elseif {$kind ne "physical"} {
        lappend parts "Direction and layers are taken from the LEF view, and the use from the Liberty files."
    }
    return $parts
}

proc sheet::function_part {name kind views} {
    set first [lindex $views 0]
    set functions {}
    foreach {pin record} [dict get $first pins] {
        foreach view $views {
            if {[dict get $view pins $pin function] ne [dict get $record function]} {
                error "function of $pin of $name differs between the corners"
            }
        }
        if {[dict get $record function] ne ""} {
            lappend functions [list $pin "``[dict get $record function]``"]
        }
    }
    set parts [list [section Function]]
    if {$kind eq "footer"} {
        set vvss [dict get $first pg VVSS]
        lappend parts [prose "VVSS is joined to [dict get $vvss pg_function] while G is high. The Liberty\
            switch_function of VVSS is ``[dict get $vvss switch_function]``, the state in which the switch\
            is off."]
    } elseif {[llength $functions] == 0} {
        lappend parts "The cell has no logic function."
    } else {
        lappend parts [list_table {output function} $functions]
    }
    return $parts
}

proc sheet::size_part {name lef site_width} {
    set sites [expr {[dict get $lef width] / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$name is [dict get $lef width] um wide, not a whole number of [dict get $lef site] sites"
    }
    set row [list [format %.3f [dict get $lef width]] [format %.3f [dict get $lef height]] \
        "[expr {round($sites)}] of [dict get $lef site]" \
        [format %.4f [expr {[dict get $lef width] * [dict get $lef height]}]]]
    return [list [section Size] [list_table {"width (um)" "height (um)" sites "area (um²)"} [list $row]]]
}

proc sheet::timing_part {name views} {
    variable arc_tables
    set first [lindex $views 0]
    set corners [lmap view $views {dict get $view corner}]
    set arcs [lmap arc [dict get $first arcs] {lrange $arc 0 1}]
    foreach view $views {
        if {[lmap arc [dict get $view arcs] {lrange $arc 0 1}] ne $arcs} {
            error "arcs of $name differ between the corners"
        }
        if {[dict get $view reference] ne [dict get $first reference]} {
            error "reference points of $name differ between the corners"
        }
    }
    set parts [list [section Timing]]
    if {[llength $arcs] == 0} {
        lappend parts "The cell has no timing arcs."
        return $parts
    }
    lassign [dict get $first reference] slew load
    lappend parts [prose "Each figure is the entry of its Liberty table at an input transition of $slew ns\
        and a load of $load pF, the third entries of the table's indexes, as in the Verilog models. The range\
        runs from the least to the greatest entry of the table."]
    set header {arc table}
    foreach corner $corners {
        lappend header "$corner (ns)" "range at $corner (ns)"
    }
    set rows {}
    set index 0
    foreach arc $arcs {
        lassign $arc from to
        foreach table $arc_tables {
            set row [list "$from to $to" $table]
            foreach view $views {
                lassign [dict get [lindex [dict get $view arcs] $index 2] $table] value least greatest
                lappend row [format %.4f $value] "[format %.4f $least] to [format %.4f $greatest]"
            }
            lappend rows $row
        }
        incr index
    }
    lappend parts [list_table $header $rows]
    return $parts
}

proc sheet::power_part {name kind views} {
    set first [lindex $views 0]
    set corners [lmap view $views {dict get $view corner}]
    set states [dict keys [dict get $first states]]
    foreach view $views {
        if {[dict keys [dict get $view states]] ne $states} {
            error "leakage states of $name differ between the corners"
        }
        if {([dict get $view leakage] eq "") != ([dict get $first leakage] eq "")} {
            error "leakage of $name is given at one corner only"
        }
    }
    set parts [list [section Power]]
    if {[dict get $first leakage] eq ""} {
        lappend parts "The Liberty files give the cell no leakage."
        return $parts
    }

    # leakage
    set rows {}
    foreach state $states {
        set row [list "``$state``"]
        foreach view $views {
            lappend row [leakage_pw [dict get $view states $state]]
        }
        lappend rows $row
    }
    set mean [list "mean (cell_leakage_power)"]
    set range [list "range over the states"]
    foreach view $views {
        lappend mean [leakage_pw [dict get $view leakage]]
        if {[llength $states] > 0} {
            lassign [span [dict values [dict get $view states]]] least greatest
            lappend range "[leakage_pw $least] to [leakage_pw $greatest]"
        }
    }
    lappend rows $mean
    if {$kind eq "footer"} {
        lappend rows $range
        lappend parts [prose "Leakage is the power drawn from VPWR with G low and VVSS at VPWR, and with G\
            high and VVSS at 0 V."]
    } elseif {[llength $states] > 0} {
        lappend rows $range
        lappend parts "Leakage is the power drawn from VPWR in each input state."
    } else {
        lappend parts "Leakage is the power drawn from VPWR at the cell's only operating point."
    }
    lappend parts [list_table [concat state [corner_headings $corners "%s (pW)"]] $rows]

    # switching energy
    set energies [lmap energy [dict get $first energies] {lrange $energy 0 1}]
    if {[llength $energies] == 0} {
        return $parts
    }
    set rows {}
    set index 0
    foreach energy $energies {
        lassign $energy from to
        foreach edge {rises falls} position {2 3} {
            set row [list "$from to $to" "$to $edge"]
            foreach view $views {
                set record [lindex [dict get $view energies] $index]
                if {[lrange $record 0 1] ne $energy} {
                    error "internal power of $name differs between the corners"
                }
                lappend row [format %.3f [expr {[lindex $record $position] * 1e3}]]
            }
            lappend rows $row
        }
        incr index
    }
    lappend parts [prose "Switching energy is the internal energy of each output edge at the same\
        reference point, as the page Liberty and Verilog views defines it in its section Measurements."] \
        [list_table [concat arc edge [corner_headings $corners "%s (fJ)"]] $rows]
    return $parts
}

# the modes in which every corner, some corners or no corner keeps both states of the latch
proc sheet::retention_text {kept corners} {
    variable modes
    set everywhere {}
    set partly {}
    set nowhere {}
    foreach mode $modes {
        set where [lmap corner $corners {
            if {[lindex [dict get $kept $corner $mode] 0] ne "2"} {
                continue
            }
            set corner
        }]
        if {[llength $where] == [llength $corners]} {
            lappend everywhere $mode
        } elseif {[llength $where] == 0} {
            lappend nowhere $mode
        } else {
            lappend partly "$mode only at [series $where]"
        }
    }
    if {[llength $everywhere] + [llength $partly] == 0} {
        return "The latch keeps both states in none of the sleep modes."
    }
    set clauses {}
    if {[llength $everywhere] > 0} {
        lappend clauses "[series $everywhere] at every corner"
    }
    lappend clauses {*}$partly
    set text "The latch keeps both states in [series $clauses]."
    if {[llength $nowhere] > 0} {
        append text " It does not keep both in [series $nowhere]."
    }
    return $text
}

proc sheet::modes_part {name kind corners retention} {
    variable modes
    set parts [list [section Modes]]
    switch -- $kind {
        gated {
            lappend parts [prose "$name is a gated cell. Its ground is VVSS, so it switches only in Active,\
                with the footers on. Whether a state held in gated cells outlasts a sleep mode is given by the\
                latch bench, which holds two cross-coupled inv_x1 on the load's VVSS in each sleep mode and\
                reads them back in Active. The table gives how many of the latch's two states were read back\
                unchanged, and VVSS at the end of the mode."]
            set rows {}
            foreach mode $modes {
                set row [list $mode]
                foreach corner $corners {
                    lassign [dict get $retention $corner $mode] count vvss
                    lappend row [expr {[string is digit $count] ? "$count, VVSS at $vvss mV" : $count}]
                }
                lappend rows $row
            }
            lappend parts [list_table [concat mode $corners] $rows] [retention_text $retention $corners]
        }
        always-on {
            lappend parts [prose "$name is always on. Its ground is VSS, so it works in every mode (Snore,\
                Dream, Sleep and Active)."]
        }
        physical {
            lappend parts [prose "$name has no device on VVSS, so it serves in every mode (Snore, Dream, Sleep\
                and Active)."]
        }
        footer {
            lappend parts [prose "modesel4 drives G to 0 V in Snore, V1 in Dream, V2 in Sleep and VPWR in\
                Active. The footer is fully on in Active only."]
        }
    }
    return $parts
}

proc sheet::footer_part {name views sizing} {
    variable ron_vvss
    set corners [lmap view $views {dict get $view corner}]
    set rows {}
    foreach {title key form} {"Ron (ohm)" ron %.1f "Ioff (pA)" ioff %.2f} {
        set row [list $title]
        foreach view $views {
            lappend row [format $form [dict get $view footer $key]]
        }
        lappend rows $row
    }
    set row [list "G capacitance (fF)"]
    foreach view $views {
        lappend row [format %.3f [expr {[dict get $view pins G capacitance] * 1e3}]]
    }
    lappend rows $row
    foreach column $sheet::load_columns {
        set row [list [expr {$column eq "wake-up (ns)" ? "wake-up from Snore (ns)" : $column}]]
        foreach corner $corners {
            lappend row [dict get $sizing $corner $column]
        }
        lappend rows $row
    }
    set millivolts [format %.0f [expr {$ron_vvss * 1e3}]]
    return [list [section Footer] \
        [prose "Ron is $millivolts mV over the Liberty dc_current with G at VPWR and VVSS at $millivolts mV.\
            Ioff is the leakage with G low and VVSS at VPWR, over VPWR. The figures from the width down are\
            those of the footer sizing guide, which places the footer under a copy of the load block\
            (page Study, section Footer sizing). The wake-up from Snore is taken with G stepped from 0 V\
            to VPWR by an ideal source. Through modesel4, whose VG rises over a longer edge, the load wakes\
            more slowly, and the page Sleep modes (section Figures at the chosen levels) gives that wake-up\
            for foot_x4."] \
        [list_table [concat figure $corners] $rows] \
        [prose "The average-current rating from the footer's VVSS metal is [dict get $sizing rating] mA,\
            limited by its [dict get $sizing limit]. It holds at every corner, because the sizing guide\
            applies no derating."]]
}

proc sheet::spec_part {rows pending} {
    set parts [list [section Specification]]
    if {[llength $rows] == 0} {
        lappend parts "$pending lists no row of the specification."
        return $parts
    }
    set table [lmap record $rows {
        set corners [dict get $record corners]
        list [dict get $record row] [dict get $record figure] [dict get $record about] \
            [dict get $record limit] [expr {[llength $corners] > 0 ? [series $corners] : "every corner"}]
    }]
    lappend parts [prose "The library misses the rows of the specification below, each of which $pending\
        lists with its figures. The page Sleep modes (section Figures at the chosen levels) gives the\
        benches' figures at both corners and the cause of each miss."] \
        [list_table {row figure bound limit corners} $table]
    return $parts
}

# options: notes as read_notes gives them, and the retention of a gated cell or the sizing
# figures of a footer
proc sheet::page {name views lef site_width inputs options} {
    set corners [lmap view $views {dict get $view corner}]
    set kind [kind $name $views]
    lassign [dict get $options notes] intro sections

    set parts [list [fill ".. generated by make datasheets (tclsh char/datasheet.tcl) from [series $inputs];\
        do not edit" 100 "   "]]
    lappend parts "$name\n[string repeat = [string length $name]]" [summary $name]
    if {$intro ne ""} {
        lappend parts $intro
    }
    lappend parts {*}[pins_part $name $kind $views $lef]
    lappend parts {*}[function_part $name $kind $views]
    lappend parts {*}[size_part $name $lef $site_width]
    lappend parts {*}[timing_part $name $views]
    lappend parts {*}[power_part $name $kind $views]
    set retention [expr {[dict exists $options retention] ? [dict get $options retention] : ""}]
    lappend parts {*}[modes_part $name $kind $corners $retention]
    if {$kind eq "footer"} {
        lappend parts {*}[footer_part $name $views [dict get $options sizing]]
    }
    if {[dict exists $options open]} {
        lappend parts {*}[spec_part [dict get $options open] [dict get $options pending]]
    }
    if {$sections ne ""} {
        lappend parts $sections
    }
    return "[join [lmap part $parts {string trimright $part}] "\n\n"]\n"
}

# every page is made before any is written, so a failure leaves the folder as it was
proc sheet::main {arguments} {
    set libraries {}
    set lef lef
    set sizing doc/study_sizing.rst
    set latch doc/latch_table.rst
    set notes doc/cells/notes
    set pending signoff/pending
    set limits signoff/deepfooter.limits.toml
    set folder ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -lib {lappend libraries $value}
            -lef {set lef $value}
            -sizing {set sizing $value}
            -latch {set latch $value}
            -notes {set notes $value}
            -pending {set pending $value}
            -limits {set limits $value}
            -o {set folder $value}
            default {error "unknown option $option"}
        }
    }
    if {$folder eq "" || [llength $arguments] == 0} {
        error "usage: tclsh char/datasheet.tcl \[-lib FILE\]... \[-lef FOLDER\] \[-sizing FILE\] \[-latch FILE\]\
            \[-notes FOLDER\] \[-pending FILE\] \[-limits FILE\] -o FOLDER CELL..."
    }
    set order [dict keys $::char::corners]
    if {[llength $libraries] == 0} {
        set libraries [lmap corner $order {format lib/deepfooter_%s.lib $corner}]
    }

    # one library for each corner, in the corners' order whatever the order given
    set by_corner [dict create]
    foreach path $libraries {
        set library [read_liberty $path]
        set corner [dict get $library corner]
        if {$corner ni $order} {
            error "$path is at corner $corner, which is not one of [join $order {, }]"
        }
        if {[dict exists $by_corner $corner]} {
            error "$path and [dict get $by_corner $corner path] are both at $corner"
        }
        dict set by_corner $corner $library
    }
    foreach corner $order {
        if {![dict exists $by_corner $corner]} {
            error "no Liberty file at $corner"
        }
    }
    set libraries [lmap corner $order {dict get $by_corner $corner}]

    variable spec_pages
    set open {}
    set open_read 0
    set pages [dict create]
    foreach name $arguments {
        set views [lmap library $libraries {cell_view $library $name}]
        set cell_lef [read_lef $lef $name]
        set site_width [site_width $lef [dict get $cell_lef site]]
        set inputs [concat [lmap library $libraries {dict get $library path}] \
            [list [dict get $cell_lef path] [file join $lef [dict get $cell_lef site].lef]]]
        set options [dict create notes {"" ""}]
        switch -- [kind $name $views] {
            footer {
                dict set options sizing [sizing $sizing $name $order]
                lappend inputs $sizing
            }
            gated {
                dict set options retention [retention $latch $order]
                lappend inputs $latch
            }
        }
        if {[kind $name $views] eq "footer" || $name in $spec_pages} {
            if {!$open_read} {
                set open [open_rows $pending $limits]
                set open_read 1
            }
            dict set options open $open
            dict set options pending $pending
            lappend inputs $pending $limits
        }
        set note_path [file join $notes $name.rst]
        if {[file exists $note_path]} {
            dict set options notes [read_notes $note_path]
            lappend inputs $note_path
        }
        dict set pages $name [page $name $views $cell_lef $site_width $inputs $options]
    }

    file mkdir $folder
    dict for {name text} $pages {
        set path [file join $folder $name.rst]
        set f [open $path.part w]
        puts -nonewline $f $text
        close $f
        file rename -force $path.part $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
