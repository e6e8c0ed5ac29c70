set char_dir [file dirname [file normalize [info script]]]
foreach part {cells deck measure liberty} {
    source [file join $char_dir $part.tcl]
}

# through a temporary file, so that a stopped run leaves no file behind
proc char::publish {path text} {
    file mkdir [file dirname $path]
    set f [open $path.part w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.part $path
}

# netlists are read from extracted, and runs and measurements written under data
proc char::simulate {name corner_name {extracted build/extracted} {data_folder build/char}} {
    set cell [cell $name]
    corner $corner_name
    set data [dict create]
    if {[dict get $cell kind] ne "physical"} {
        set netlist [file normalize $extracted/$name.spice]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist (run signoff extract)"
        }
        set folder $data_folder/$corner_name/$name
        file delete -force $folder
        file mkdir $folder
        set deck [file join $folder run.sp]
        set f [open $deck w]
        puts $f [deck $name $corner_name $netlist]
        close $f
        # one thread a run, as make runs several side by side
        set f [open [file join $folder .spiceinit] w]
        puts $f "set num_threads=1"
        close $f
        set ::env(OMP_NUM_THREADS) 1
        set status [catch {exec sh -c {cd "$1" && ngspice -b run.sp} sh $folder 2>@1} output]
        set f [open [file join $folder run.out] w]
        puts $f $output
        close $f
        if {$status} {
            error "ngspice stopped on $deck: [string range $output end-400 end]"
        }
        set data [parse $output [expected_keys $name $corner_name]]
    }
    publish $data_folder/$corner_name/$name.data $data
}

# path is the Liberty file, whose root name names the library; a cell's LEF is taken from the
# first folder that holds it; command is the one named in the first line, by default this
# script's own
proc char::write_library {corner_name cells {path ""} {lef_folders {build/lef}} {data_folder build/char}
        {command ""}} {
    set data_of [dict create]
    set lef_of [dict create]
    foreach name $cells {
        set data $data_folder/$corner_name/$name.data
        if {![file exists $data]} {
            error "no measurements $data"
        }
        set f [open $data r]
        dict set data_of $name [read $f]
        close $f
        set lef ""
        foreach folder $lef_folders {
            if {[file exists $folder/$name.lef]} {
                set lef $folder/$name.lef
                break
            }
        }
        if {$lef eq ""} {
            error "no LEF of $name in [join $lef_folders {, }]"
        }
        dict set lef_of $name $lef
    }
    if {$path eq ""} {
        publish build/lib/deepfooter_$corner_name.lib [library $corner_name $cells $data_of $lef_of]
        return
    }
    set name [file rootname [file tail $path]]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "'$name' is no library name"
    }
    if {$command eq ""} {
        set command "tclsh char/run.tcl lib -o $path"
        if {[llength $lef_folders] > 1} {
            append command " -lef [lindex $lef_folders 0]"
        }
        if {$data_folder ne "build/char"} {
            append command " -data $data_folder"
        }
        append command " $corner_name [join $cells]"
    }
    publish $path [library $corner_name $cells $data_of $lef_of $name $command]
}

# options ahead of the other words, as a dict of option and value
proc char::options {words allowed usage} {
    set options [dict create]
    while {[string match -* [lindex $words 0]]} {
        set option [lindex $words 0]
        set value [lindex $words 1]
        if {$option ni $allowed || [llength $words] < 2 || ![regexp {^[^\n]+$} $value]
                || [dict exists $options $option]} {
            error $usage
        }
        dict set options $option $value
        set words [lrange $words 2 end]
    }
    return [list $options $words]
}

set usage "usage: tclsh char/run.tcl sim \[-netlist FOLDER\] \[-data FOLDER\] CELL CORNER\
    | lib \[-o LIBERTY\] \[-lef FOLDER\] \[-data FOLDER\] \[-by COMMAND\] CORNER CELL ..."
if {[catch {
    switch -- [lindex $argv 0] {
        sim {
            lassign [char::options [lrange $argv 1 end] {-netlist -data} $usage] options words
            if {[llength $words] != 2} {
                error $usage
            }
            set options [dict merge {-netlist build/extracted -data build/char} $options]
            char::simulate {*}$words [dict get $options -netlist] [dict get $options -data]
        }
        lib {
            lassign [char::options [lrange $argv 1 end] {-o -lef -data -by} $usage] options words
            if {[llength $words] < 2} {
                error $usage
            }
            if {![dict exists $options -o] && [llength $options] > 0} {
                error "without -o the library's own file is written from build/lef and build/char,\
                    so [join [dict keys $options] {, }] cannot be given"
            }
            set folders {build/lef}
            if {[dict exists $options -lef]} {
                set folders [list [dict get $options -lef] build/lef]
            }
            set options [dict merge {-o "" -data build/char -by ""} $options]
            char::write_library [lindex $words 0] [lrange $words 1 end] [dict get $options -o] $folders \
                [dict get $options -data] [dict get $options -by]
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr "char: $message"
    exit 1
}
