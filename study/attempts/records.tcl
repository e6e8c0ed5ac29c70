# records of attempts at the slow corner's rows, study/attempts/ROW/ATTEMPT.toml

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval records {
    variable keys {row attempt v1_v v2_v deck command meets_row reason}
    variable runner study/attempts/run.tcl
    variable levels benches/levels.sp
    variable limits signoff/deepfooter.limits.toml
    variable slow_corner ss_115C_1v60

    # the decks are deterministic, so a fresh run agrees with its record to the digits that
    # ngspice prints (six); anything further off means that the record is stale
    variable tolerance 1e-4
}

# the part of TOML that the records use: bare keys, strings without escapes, numbers, booleans
# and one table for each corner
proc records::parse {path} {
    set record [dict create]
    set table {}
    set number 0
    foreach line [split [spice::read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_]+)\]$} $line -> name]} {
            spice::corner_setting $name
            if {[dict exists $record $name]} {
                error "$path:$number: table \[$name\] given twice"
            }
            set table $name
            dict set record $name [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: garbled line '$line'"
        }
        if {[regexp {^"([^"\\]*)"$} $value -> text]} {
            set value $text
        } elseif {$value in {true false}} {
        } elseif {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: garbled value '$value' of $key"
        }
        set place [expr {$table eq "" ? [list $key] : [list $table $key]}]
        if {[dict exists $record {*}$place]} {
            error "$path:$number: $key given twice"
        }
        dict set record {*}$place $value
    }
    return $record
}

# V1 and V2 as every bench takes them
proc records::levels {} {
    variable levels
    return [spice::levels $levels]
}

# bench, figure, min and corners of one row of the locked limits
proc records::row {name} {
    variable limits
    set blocks {}
    set block {}
    foreach line [split [spice::read_text $limits] "\n"] {
        if {[regexp {^\s*\[} $line]} {
            lappend blocks $block
            set block [expr {[string trim $line] eq {[[spec]]} ? {spec} : {}}]
        } elseif {$block ne ""} {
            append block "\n$line"
        }
    }
    lappend blocks $block
    foreach block $blocks {
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> row] || $row ne $name} {
            continue
        }
        if {![regexp -line {^\s*figure\s*=\s*"([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)"} $block -> bench figure]} {
            error "row $name of $limits names no figure of a bench"
        }
        if {![dict exists $attempts::figures $bench]} {
            error "row $name of $limits is a figure of the $bench bench,\
                and attempts run under the [join [dict keys $attempts::figures] { and }] benches alone"
        }
        if {![regexp -line {^\s*min\s*=\s*([-+.0-9eE]+)\s*$} $block -> min]} {
            error "row $name of $limits has no min"
        }
        set corners {}
        if {[regexp -line {^\s*corners\s*=\s*\[([^\]]*)\]} $block -> list]} {
            set corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
        }
        return [dict create bench $bench figure $figure min $min corners $corners]
    }
    error "no row $name in $limits"
}

# everything in a record that holds without a run
proc records::check {path} {
    variable keys
    variable runner
    variable slow_corner
    set record [parse $path]
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$path: no $key"
        }
    }
    dict for {key value} $record {
        if {$key ni $keys && [catch {spice::corner_setting $key}]} {
            error "$path: unknown key $key"
        }
    }

    set row [row [dict get $record row]]
    if {[dict get $row corners] ne [list $slow_corner]} {
        error "$path: row [dict get $record row] is not a row of $slow_corner alone, and only those may carry records"
    }
    set figure [dict get $row figure]
    foreach corner $attempts::corners {
        if {![dict exists $record $corner $figure]} {
            error "$path: no $figure at $corner"
        }
    }

    set deck [dict get $record deck]
    if {![file isfile $deck]} {
        error "$path: no deck $deck"
    }
    set command "tclsh $runner [dict get $row bench] $deck"
    if {[dict get $record command] ne $command} {
        error "$path: the command is not '$command'"
    }

    lassign [levels] v1 v2
    foreach name {v1 v2} level [list $v1 $v2] {
        set value [dict get $record ${name}_v]
        if {$value != $level} {
            error "$path: [string toupper $name] is $value V where benches/levels.sp sets $level V"
        }
    }

    set claim [dict get $record meets_row]
    if {$claim ni {true false}} {
        error "$path: meets_row is '$claim', not true or false"
    }
    set meets [expr {[dict get $record $slow_corner $figure] >= [dict get $row min]}]
    if {$meets != ($claim eq "true")} {
        error "$path: meets_row is [dict get $record meets_row] with $figure [dict get $record $slow_corner $figure]\
            against a min of [dict get $row min]"
    }
    return $record
}

# every figure of each corner's table against a fresh run's
proc records::compare {path record figures} {
    variable tolerance
    foreach corner $attempts::corners {
        if {![dict exists $record $corner]} {
            continue
        }
        dict for {name value} [dict get $record $corner] {
            if {![dict exists $figures $corner $name]} {
                error "$path: $name is not printed at $corner"
            }
            set fresh [dict get $figures $corner $name]
            if {abs($fresh - $value) > $tolerance * abs($value)} {
                error "$path: $name at $corner is $fresh, and the record says $value"
            }
        }
    }
}

# records under folder, whose subfolders are named after their rows
proc records::all {folder} {
    set paths [lsort [glob -nocomplain -directory $folder */*.toml]]
    foreach path $paths {
        set row [file tail [file dirname $path]]
        set named [dict get [parse $path] row]
        if {$named ne $row} {
            error "$path names row $named, not $row"
        }
    }
    return $paths
}

# each deck run once under each bench that its records name, at both corners
proc records::verify {paths} {
    set records [dict create]
    set setups [dict create]
    foreach path $paths {
        set record [check $path]
        set setup [list [dict get [row [dict get $record row]] bench] [dict get $record deck]]
        dict set records $path $record
        dict set setups $path $setup
    }
    set runs {}
    foreach setup [lsort -unique [dict values $setups]] {
        foreach corner $attempts::corners {
            lappend runs [list {*}$setup $corner]
        }
    }
    set results [attempts::run_all $runs]
    dict for {path record} $records {
        set figures [dict create]
        foreach corner $attempts::corners {
            dict set figures $corner [dict get $results [list {*}[dict get $setups $path] $corner]]
        }
        compare $path $record $figures
    }
    return $records
}
