source gen/sweep.tcl
source tests/lib/spice.tcl

# names

test make_foot_names_of_footers_at_any_drive {
    foreach name {foot_a foot_x foot_xa1 foot_x4_b foot_n4_w100_l25 foot_0} {
        equal "" [footer::name_problem $name]
    }
}

test make_foot_library_form_refused {
    foreach name {foot_x2 foot_x5 foot_x16 foot_x1000 foot_x010} {
        if {![string match "'$name' has the form foot_xN of the library's footers*" [footer::name_problem $name]]} {
            error "$name: [footer::name_problem $name]"
        }
    }
}

test make_foot_garbled_names_refused {
    set after "no footer name, which after foot_ holds"
    set start "no footer name, which must start with foot_"
    foreach {name reason} [list foot_ $after foot_Big $after foot_a-b $after {foot_a b} $after foot_a.work $after \
            {} $start bad $start Foot_a $start inv_x1 $start foot $start] {
        if {![string match "'$name' is $reason*" [footer::name_problem $name]]} {
            error "$name: [footer::name_problem $name]"
        }
    }
}

test make_foot_library_fingers {
    equal 16 [footer::library_fingers foot_x16]
    equal 1000 [footer::library_fingers foot_x1000]
    equal 010 [footer::library_fingers foot_x010]
    equal "" [footer::library_fingers foot_x]
    equal "" [footer::library_fingers foot_x4_b]
    equal "" [footer::library_fingers foot_n4]
}

# fingers

test make_foot_fingers_rule {
    equal "" [footer::fingers_problem 1]
    equal "" [footer::fingers_problem 10]
    equal "fingers 0 is below 1" [footer::fingers_problem 0]
    equal "fingers 00 is below 1" [footer::fingers_problem 00]
    equal "fingers '010' starts with 0; write 10" [footer::fingers_problem 010]
    equal "fingers '08' starts with 0; write 8" [footer::fingers_problem 08]
    foreach garbled {{} -1 1.5 { 4} 4x 0x4 six} {
        equal "fingers '$garbled' is not a whole number" [footer::fingers_problem $garbled]
    }
}

# the work folder and its publishing, on a stand-in root

proc stand_in {root name paths} {
    foreach path $paths {
        file mkdir [file dirname [file join $root $name $path]]
        set f [open [file join $root $name $path] w]
        puts $f $name
        close $f
    }
}

proc listing {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[lmap inner [listing $path] {string cat [file tail $path]/ $inner}]
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}

set make_foot_root build/tests/make_foot/root

# a refused name or sweep list leaves an earlier build of the name as it was
proc start_refused {list name pattern} {
    set root $::make_foot_root
    file delete -force $root
    stand_in $root $name [list gds/$name.gds]
    refuses $pattern [list sweep::foot_start $list $root $name 4 1.50 0.15]
    equal [list $name/gds/$name.gds] [listing $root]
}

test make_foot_start_refuses_a_name_of_the_sweep_list {
    start_refused tests/cases/sweep_two.list foot_b12 \
        "'foot_b12' is a footer of tests/cases/sweep_two.list, which make sweep builds"
}

test make_foot_start_refused_names_touch_nothing {
    start_refused tests/cases/sweep_two.list foot_x5 "'foot_x5' has the form foot_xN*"
    start_refused tests/cases/sweep_two.list foot_ "'foot_' is no footer name*"
}

test make_foot_start_garbled_or_missing_list_refused {
    start_refused tests/cases/sweep_three_fields.list foot_c "*expected NAME FINGERS W L*"
    start_refused tests/cases/no_such.list foot_c "*couldn't open*"
}

test make_foot_start_missing_parameter_refused {
    set root $::make_foot_root
    file delete -force $root
    foreach words {{foot_c 4 1.50 {}} {foot_c 4 {} 0.15} {foot_c {} 1.50 0.15} {{} 4 1.50 0.15}} {
        refuses "make foot needs NAME, FINGERS, W and L" [list sweep::foot_start tests/cases/sweep_two.list $root {*}$words]
    }
    equal 0 [file exists $root]
}

# a refused rebuild leaves none of the earlier build, and a work folder of a stopped run goes too
test make_foot_start_refused_parameters_remove_the_earlier_build {
    set root $::make_foot_root
    file delete -force $root
    foreach {fingers w l message} {
        4 1.51 0.15 "*W 1.51 um is above 1.50 um*"
        55 1.50 0.15 "*at most 54 fingers fit at L 0.15 um*"
        010 1.50 0.15 "*fingers '010' starts with 0; write 10*"
        4 abc 0.15 "*W 'abc' is not a number*"
    } {
        stand_in $root foot_c {gds/foot_c.gds lef/foot_c.lef lib/foot_c_tt_085C_1v80.lib}
        stand_in $root foot_c.work {gds/foot_c.gds}
        refuses $message [list sweep::foot_start tests/cases/sweep_two.list $root foot_c $fingers $w $l]
        equal {} [listing $root]
    }
}

test make_foot_start_makes_an_empty_work_folder {
    set root $::make_foot_root
    file delete -force $root
    stand_in $root foot_c {gds/foot_c.gds lib/foot_c_tt_085C_1v80.lib}
    stand_in $root foot_c.work {gds/foot_c.gds}
    equal $root/foot_c.work [sweep::foot_start tests/cases/sweep_two.list $root foot_c 4 1.50 0.15]
    equal {foot_c.work} [file tail [glob $root/*]]
    equal {} [listing $root/foot_c.work]
    equal 1 [file isdirectory $root/foot_c.work/log]
}

test make_foot_publish_replaces_the_whole_set {
    set root $::make_foot_root
    file delete -force $root
    stand_in $root foot_c {gds/foot_c.gds lib/foot_c_tt_085C_1v80.lib verilog/foot_c.v}
    stand_in $root foot_c.work {gds/foot_c.gds lef/foot_c.lef}
    equal $root/foot_c [sweep::foot_publish $root foot_c]
    equal {gds/foot_c.gds lef/foot_c.lef} [listing $root/foot_c]
    equal 0 [file exists $root/foot_c.work]
}

test make_foot_publish_without_work_folder_refused {
    set root $::make_foot_root
    file delete -force $root
    stand_in $root foot_c {gds/foot_c.gds}
    refuses "no work folder $root/foot_c.work" {sweep::foot_publish $root foot_c}
    equal {gds/foot_c.gds} [listing $root/foot_c]
}

test make_foot_footer_configuration_names_the_work_folder {
    set text [sweep::toml "" {{foot_c}} 0 build/foot/foot_c.work]
    equal 1 [string match "# generated by tclsh gen/sweep.tcl footer foot_c build/foot/foot_c.work\n*" $text]
    foreach key {layout schematic} view {gds/{cell}.gds cdl/{cell}.cdl} {
        equal 1 [regexp -all "\n$key = \"build/foot/foot_c.work/$view\"\n" $text]
    }
}

# through make, refused before anything is built

proc make_foot_refused {args} {
    if {![catch {exec make -s foot {*}$args 2>@1} output]} {
        error "make foot $args was accepted: $output"
    }
    return $output
}

proc refused_with {pattern args} {
    set output [make_foot_refused {*}$args]
    if {![string match $pattern $output]} {
        error "make foot $args: no message '$pattern' in: $output"
    }
}

# the sweep's files of one footer and its Liberty; build/sweep/rules.mk is left out, because make
# remakes it before any goal whenever gen/sweep.tcl is newer
proc sweep_files {name} {
    set files [concat [glob -nocomplain build/sweep/*/$name.* build/extracted/$name.* build/char/*/$name.data \
        build/char/*/$name/* build/log/$name.log] [glob -nocomplain build/sweep/lib/* build/sweep/*.toml]]
    return [lmap path [lsort $files] {list $path [file mtime $path] [file size $path]}]
}

test make_foot_sweep_name_refused {
    set before [sweep_files foot_n4_w100_l25]
    if {[llength $before] < 8} {
        error "the sweep's build of foot_n4_w100_l25 is missing: $before"
    }
    refused_with "*'foot_n4_w100_l25' is a footer of signoff/sweep.list, which make sweep builds*" \
        NAME=foot_n4_w100_l25 FINGERS=6 W=0.80 L=0.35
    equal $before [sweep_files foot_n4_w100_l25]
    equal {} [glob -nocomplain build/foot/foot_n4_w100_l25*]
}

test make_foot_names_refused {
    foreach name {foot_x4 foot_x5 foot_x1000} {
        refused_with "*'$name' has the form foot_xN of the library's footers*" NAME=$name FINGERS=6 W=1.00 L=0.15
    }
    refused_with "*'bad' is no footer name, which must start with foot_*" NAME=bad FINGERS=2 W=1.00 L=0.15
    refused_with "*'foot_Big' is no footer name*" NAME=foot_Big FINGERS=2 W=1.00 L=0.15
    refused_with "*'foot_' is no footer name*" NAME=foot_ FINGERS=2 W=1.00 L=0.15
    refused_with "*needs NAME, FINGERS, W and L*" NAME=foot_a FINGERS=2 W=1.00
}

test make_foot_refused_parameters_leave_no_folder {
    foreach {words message} {
        {FINGERS=55 W=1.50 L=0.15} "*60 sites wide, more than the 59 sites between taps; at most 54 fingers fit at L 0.15 um*"
        {FINGERS=010 W=1.50 L=0.15} "*fingers '010' starts with 0; write 10*"
        {FINGERS=4 W=1.51 L=0.15} "*W 1.51 um is above 1.50 um for 4 fingers at L 0.15 um*"
    } {
        file delete -force build/foot/foot_t_refused build/foot/foot_t_refused.work
        refused_with $message NAME=foot_t_refused {*}$words
        equal {} [glob -nocomplain build/foot/foot_t_refused*]
    }
}

test make_foot_needs_the_kit {
    set nokit [file normalize build/tests/make_foot/nokit]
    file mkdir $nokit
    set words {NAME=foot_t_kit FINGERS=2 W=1.00 L=0.15}
    foreach {environment message} [list \
            {-u PDK_ROOT} "*PDK_ROOT is not set; it must name the folder that holds the sky130A kit*" \
            [list PDK_ROOT=$nokit] "*PDK_ROOT is $nokit, which holds no folder sky130A*"] {
        foreach goal [list [concat foot $words] {-n cells} {-n sweep}] {
            if {![catch {exec env {*}$environment make -s {*}$goal 2>@1} output]} {
                error "make $goal without the kit was accepted: $output"
            }
            if {![string match $message $output]} {
                error "make $goal without the kit: no message '$message' in: $output"
            }
        }
        exec env {*}$environment make -n clean datasheets 2>@1
    }
    equal {} [glob -nocomplain build/foot/foot_t_kit*]
}

# the characteriser's and writers' folders and first lines

proc first_line {path} {
    set f [open $path r]
    gets $f line
    close $f
    return $line
}


proc stand_in_liberty {path} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "library (t) \{\n  cell (foot_c) \{\n    pin (G) \{\n      direction : input;\n    \}\n  \}\n\}"
    close $f
}

test make_foot_sim_in_folders_of_its_own {
    set folder build/tests/make_foot/char
    file delete -force $folder
    set before [file mtime build/char/tt_085C_1v80/tap.data]
    exec tclsh char/run.tcl sim -netlist build/tests/make_foot/none -data $folder tap tt_085C_1v80 2>@1
    equal 1 [file exists $folder/tt_085C_1v80/tap.data]
    equal $before [file mtime build/char/tt_085C_1v80/tap.data]
    refuses "*no extracted netlist [file normalize build/tests/make_foot/none]/foot_x4.spice*" \
        {exec tclsh char/run.tcl sim -netlist build/tests/make_foot/none -data $folder foot_x4 tt_085C_1v80}
    equal 0 [file exists $folder/tt_085C_1v80/foot_x4.data]
}

test make_foot_lib_from_folders_of_its_own {
    set folder build/tests/make_foot/char
    file delete -force $folder build/tests/make_foot/lib
    file mkdir $folder/tt_085C_1v80
    file copy build/char/tt_085C_1v80/inv_x1.data $folder/tt_085C_1v80/inv_x1.data
    set by "make foot NAME=foot_c FINGERS=4 W=1.50 L=0.15"
    exec tclsh char/run.tcl lib -o build/tests/make_foot/lib/t_tt.lib -data $folder -by $by tt_085C_1v80 inv_x1 2>@1
    equal "/* generated by $by */" [first_line build/tests/make_foot/lib/t_tt.lib]
    exec tclsh char/run.tcl lib -o build/tests/make_foot/lib/t_tt.lib -data $folder tt_085C_1v80 inv_x1 2>@1
    equal "/* generated by tclsh char/run.tcl lib -o build/tests/make_foot/lib/t_tt.lib -data $folder tt_085C_1v80 inv_x1 */" \
        [first_line build/tests/make_foot/lib/t_tt.lib]
    refuses "*no measurements $folder/tt_085C_1v80/tap.data*" \
        {exec tclsh char/run.tcl lib -o build/tests/make_foot/lib/t_tt.lib -data $folder tt_085C_1v80 tap inv_x1}
}

test make_foot_char_options_garbled_refused {
    refuses "*usage*" {exec tclsh char/run.tcl sim -netlist}
    refuses "*usage*" {exec tclsh char/run.tcl sim -folder build/extracted tap tt_085C_1v80}
    refuses "*usage*" {exec tclsh char/run.tcl lib -o build/tests/make_foot/lib/t.lib -by "" tt_085C_1v80 tap}
    refuses "*usage*" {exec tclsh char/run.tcl lib -o a.lib -o b.lib tt_085C_1v80 tap}
    refuses "*without -o the library's own file is written from build/lef and build/char, so -data cannot be given*" \
        {exec tclsh char/run.tcl lib -data build/tests/make_foot/char tt_085C_1v80 tap}
}

test make_foot_verilog_and_schematic_name_their_command {
    set by "make foot NAME=foot_c FINGERS=4 W=1.50 L=0.15"
    stand_in_liberty build/tests/make_foot/verilog/t.lib
    exec tclsh char/verilog.tcl -by $by build/tests/make_foot/verilog/t.lib build/tests/make_foot/verilog 2>@1
    equal "// generated by $by" [first_line build/tests/make_foot/verilog/foot_c.v]
    exec tclsh char/verilog.tcl build/tests/make_foot/verilog/t.lib build/tests/make_foot/verilog 2>@1
    equal "// generated by tclsh char/verilog.tcl build/tests/make_foot/verilog/t.lib build/tests/make_foot/verilog" \
        [first_line build/tests/make_foot/verilog/foot_c.v]
    equal "* generated by $by" [lindex [split [exec tclsh cells/schematic.tcl -by $by foot_c 4 1.50 0.15] \n] 0]
    refuses "*usage*" {exec tclsh char/verilog.tcl -by "" build/tests/make_foot/verilog/t.lib build/tests/make_foot/verilog}
    refuses "*usage*" {exec tclsh cells/schematic.tcl -by "" foot_c 4 1.50 0.15}
    refuses "*usage*" {exec tclsh cells/schematic.tcl -by $by foot_c 4 1.50}
}

# one footer built in its own folder, with no sweep entry; its Liberty at tt is compared with a
# second simulation of the bare devices, where the layout's wiring only adds resistance and
# capacitance

set make_foot_name foot_n6_w090_l30
set make_foot_saved build/tests/make_foot/built

# the build of make_foot_builds_in_its_own_folder, or a fresh one when that test did not run
proc foot_build {} {
    set folder build/foot/$::make_foot_name
    file delete -force $folder $folder.work
    if {[file exists $::make_foot_saved]} {
        file copy $::make_foot_saved $folder
        return
    }
    if {[catch {exec make -s foot FINGERS=6 W=0.90 L=0.30 NAME=$::make_foot_name 2>@1} message]} {
        error "make foot failed: $message"
    }
    file mkdir [file dirname $::make_foot_saved]
    file copy $folder $::make_foot_saved
}

proc liberty_figure {text pattern what} {
    if {![regexp $pattern $text -> value]} {
        error "no $what"
    }
    return $value
}

proc within {name value low high} {
    if {$value < $low || $value > $high} {
        error [format "%s is %.3g, outside %.3g to %.3g" $name $value $low $high]
    }
}

proc views {name} {
    return [list gds/$name.gds lef/$name.lef cdl/$name.cdl verilog/$name.v lib/${name}_tt_085C_1v80.lib \
        lib/${name}_ss_115C_1v60.lib]
}

test make_foot_builds_in_its_own_folder {
    set name $::make_foot_name
    file delete -force $::make_foot_saved
    set sweep_before [sweep_files foot_n4_w100_l25]
    foot_build
    set folder build/foot/$name

    foreach view [views $name] {
        if {![file exists $folder/$view]} {
            error "make foot wrote no $view"
        }
    }
    foreach path [list extracted/$name.spice char/tt_085C_1v80/$name.data char/ss_115C_1v60/$name.data \
            log/magic.log log/extract.log] {
        if {![file exists $folder/$path]} {
            error "make foot kept no $path in its folder"
        }
    }
    set outside [glob -nocomplain build/gds/$name.* build/lef/$name.* build/cdl/$name.* build/mag/$name.* \
        build/extracted/$name.* build/char/*/$name.data build/char/*/$name build/log/$name.* build/signoff/footer]
    if {[llength $outside] > 0} {
        error "make foot wrote outside its folder: $outside"
    }
    equal $sweep_before [sweep_files foot_n4_w100_l25]
    equal 0 [file exists $folder.work]

    foreach view [lrange [views $name] 1 end] {
        if {![string match "*FINGERS=6 W=0.90 L=0.30*" [first_line $folder/$view]]} {
            error "the first line of $view names no FINGERS, W and L: [first_line $folder/$view]"
        }
    }

    set text [spice::read_text $folder/lib/${name}_tt_085C_1v80.lib]
    set devices [spice::figures [spice::run_file build/tests/make_foot/devices benches/hand/${name}_devices.sp] \
        {ron_ohm ioff_pa gate_cap_pf}]

    set cap [liberty_figure $text {pin \(G\) \{[^\}]*?\n\s*capacitance : ([0-9.eE+-]+);} "capacitance of G"]
    within "G capacitance over the bare gates'" [expr {$cap / [dict get $devices gate_cap_pf]}] 1.0 1.5

    set leak_nw [liberty_figure $text {when : "!G";\s*value : ([0-9.eE+-]+);} "leakage when !G"]
    within "leakage when !G over VDD times the bare devices' Ioff" \
        [expr {$leak_nw * 1e-9 / (1.8 * [dict get $devices ioff_pa] * 1e-12)}] 0.8 1.25

    set values [liberty_figure $text {dc_current \([^)]*\) \{.*?values \(([^;]*)\);} "dc_current table"]
    set rows [regexp -all -inline {"[^"]*"} $values]
    set on_ma [string trim [lindex [split [string trim [lindex $rows end] \"] ,] 0]]
    within "Ron from dc_current at G high and VVSS 50 mV over the bare devices'" \
        [expr {0.05 / ($on_ma * 1e-3) / [dict get $devices ron_ohm]}] 1.0 1.6
}

test make_foot_refused_rebuild_leaves_no_earlier_view {
    set name $::make_foot_name
    foot_build
    refused_with "*W 1.76 um is above 1.75 um for 6 fingers at L 0.30 um*" NAME=$name FINGERS=6 W=1.76 L=0.30
    equal {} [glob -nocomplain build/foot/$name*]
}

# ngspice that stops at once, so that the run stops after the layout, schematic and extraction
test make_foot_stopped_rebuild_leaves_no_earlier_view {
    set name $::make_foot_name
    foot_build
    set path [file normalize tests/cases/stopped_tools]:$::env(PATH)
    set status [catch {exec env PATH=$path make -s foot NAME=$name FINGERS=4 W=0.90 L=0.30 2>@1} output]
    equal 1 $status
    equal {} [glob -nocomplain build/foot/$name build/foot/$name/*]
    foreach view {gds lef cdl extracted} {
        if {[llength [glob -nocomplain build/foot/$name.work/$view/*]] == 0} {
            error "the stopped run built no $view"
        }
    }
    file delete -force build/foot/$name.work
}
