# ngspice runs for the unit tests: a bench deck wrapped with models, corner and cells

namespace eval spice {}

# figures printed as `name = number`; every name asked for must be there exactly once
proc spice::figures {output names} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[lsearch -exact $names $name] < 0} {
                continue
            }
            if {[dict exists $found $name]} {
                error "figure $name printed twice"
            }
            # tcl reads nan and inf as numbers, so the form of a number is matched instead
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "figure $name is '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name not printed"
        }
    }
    return $found
}

# the bench deck without its title line, after a header of our own
proc spice::wrap {bench header} {
    set f [open $bench r]
    set lines [split [read $f] "\n"]
    close $f
    set body [lmap line [lrange $lines 1 end] {include_from [file dirname $bench] $line}]
    return [join [concat [list "* unit test run of $bench"] $header $body] "\n"]
}

# the run folder is not the bench's, so a relative .include is made absolute here,
# from the bench's own folder as the sign-off command reads it
proc spice::include_from {folder line} {
    if {![regexp -nocase {^(\s*\.inc(?:lude)?\s+)"?([^"\s]+)"?\s*$} $line -> keyword path]} {
        return $line
    }
    if {[file pathtype $path] ne "relative"} {
        return $line
    }
    set resolved [file normalize [file join $folder $path]]
    if {![file exists $resolved]} {
        error "$folder: .include $path names no file"
    }
    return "$keyword\"$resolved\""
}

# one thread for each run, as in the characterisation; init adds lines to the .spiceinit
proc spice::run {folder deck {init {}}} {
    return [run_deck $folder $deck $init 0]
}

# Like run, with ngspice's standard error kept apart in run.err. Its notes come unbuffered and
# would otherwise land inside lines of printed points.
proc spice::run_apart {folder deck {init {}}} {
    return [run_deck $folder $deck $init 1]
}

proc spice::run_deck {folder deck init apart} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set f [open $path w]
    puts $f $deck
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1"
    foreach line $init {
        puts $f $line
    }
    close $f
    set ::env(OMP_NUM_THREADS) 1
    set command [expr {$apart ? {cd "$1" && ngspice -b run.sp 2>run.err} : {cd "$1" && ngspice -b run.sp 2>&1}}]
    if {[catch {exec sh -c $command sh $folder} output]} {
        error "ngspice failed on $path: [string range $output end-600 end]"
    }
    set texts [list $output]
    if {$apart} {
        lappend texts [read_text [file join $folder run.err]]
    }
    foreach text $texts {
        if {[regexp -line {^.*Error.*$} $text line]} {
            error "ngspice reported an error on $path: $line"
        }
    }
    return $output
}

# tt_085C_1v80 is process tt, 85 C, 1.80 V
proc spice::corner_setting {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_([0-9]{3})C_([0-9])v([0-9]{2})$} $corner -> process temp volts hundredths]} {
        error "corner '$corner' is not written as PROCESS_TTTC_VvVV (tt_085C_1v80)"
    }
    return [list $process [scan $temp %d] $volts.$hundredths]
}

proc spice::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# A deck's own .lib, .temp and .param vdd lines are replaced by the corner's, and it must
# carry exactly one of each, because a second one would override the corner without notice.
# Relative includes are taken from the project's root; swaps maps an include's file name to
# the netlist that stands in for it, and each must be met exactly once.
proc spice::corner_deck {deck corner models title {swaps {}}} {
    lassign [corner_setting $corner] process temp vdd
    set count [dict create .lib 0 .temp 0 ".param vdd" 0]
    dict for {name -} $swaps {
        dict set count $name 0
    }
    set lines [list "* $title at $corner"]

    foreach line [lrange [split [read_text $deck] "\n"] 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            dict incr count .lib
            set line ".lib \"$models\" $process"
        } elseif {[regexp -nocase {^\s*\.temp\s} $line]} {
            dict incr count .temp
            set line ".temp $temp"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            dict incr count ".param vdd"
            set line ".param vdd=$vdd"
        } elseif {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set name [file tail $path]
            if {[dict exists $swaps $name]} {
                dict incr count $name
                set path [dict get $swaps $name]
            }
            set path [file normalize $path]
            if {![file isfile $path]} {
                error "$deck: .include $path names no file"
            }
            set line ".include \"$path\""
        }
        lappend lines $line
    }

    dict for {kind found} $count {
        if {$found != 1} {
            error "$deck: the corner cannot be set, because it holds $found lines of $kind where exactly one is needed"
        }
    }
    return [join $lines "\n"]
}

proc spice::models {corner} {
    return [list ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $corner"]
}

# Options -NAME VALUE and corner names, in any order, as a dict of the options over their
# defaults and a list of the corners. An option named in lists gathers every value given.
proc spice::command_line {arguments defaults {lists {}}} {
    set options $defaults
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            corner_setting $word
            lappend corners $word
            continue
        }
        set name [string range $word 1 end]
        if {![dict exists $defaults $name]} {
            error "unknown option $word"
        }
        if {[llength $arguments] == 0} {
            error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        if {$name in $lists} {
            dict lappend options $name $value
        } else {
            dict set options $name $value
        }
    }
    return [list $options $corners]
}

# V1 and V2 as every bench takes them, each set once and V1 below V2
proc spice::levels {path} {
    set text [read_text $path]
    set found {}
    foreach name {v1_level v2_level} {
        set matches [regexp -all -inline -nocase "\\m$name\\s*=\\s*(\\S+)" $text]
        if {[llength $matches] != 2} {
            error "$path sets $name [expr {[llength $matches] / 2}] times where exactly one is needed"
        }
        set value [lindex $matches 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name in $path is '$value', not a number"
        }
        lappend found [expr {double($value)}]
    }
    lassign $found v1 v2
    if {!(0 < $v1 && $v1 < $v2)} {
        error "$path sets V1 to $v1 V and V2 to $v2 V, where 0 < V1 < V2 is needed"
    }
    return $found
}

# the model library given, or the kit's combined one, as a full path that must exist
proc spice::model_file {{given ""}} {
    set path $given
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set path $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    }
    if {![file isfile $path]} {
        error "no model file $path"
    }
    return [file normalize $path]
}

# the netlists given, or else the extracted ones of cells, as full paths that must exist
proc spice::cell_netlists {given cells} {
    set netlists $given
    if {[llength $netlists] == 0} {
        set netlists [lmap cell $cells {format build/extracted/%s.spice $cell}]
    }
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "no netlist $netlist (signoff extract signoff/deepfooter.toml $cells writes them)"
        }
    }
    return [lmap netlist $netlists {file normalize $netlist}]
}

# a deck file of the project, run in a folder of its own
proc spice::run_file {folder path} {
    set f [open $path r]
    set deck [read $f]
    close $f
    return [run $folder $deck]
}

# figures of one bench at one corner from signoff sim, which exits 1 when a row misses, so
# its log is read for errors instead of its status
proc spice::sim_figures {config bench corner names} {
    catch {exec signoff sim $config $bench --corner $corner 2>@1}
    set name [file rootname [file tail $config]]
    set log build/signoff/$name.sim.$bench/spec/$bench/$corner/run.log
    if {![file exists $log]} {
        error "signoff sim wrote no $log"
    }
    set text [read_text $log]
    if {[regexp -line {^.*Error.*$} $text line]} {
        error "$log: $line"
    }
    return [list [figures $text $names] $text]
}
