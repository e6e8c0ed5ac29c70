# builds through magic into a folder of their own under build/tests

proc magic_build {folder env} {
    file delete -force $folder
    file mkdir $folder
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set keys {CELL FINGERS W L BUILD}
    set saved {}
    foreach key $keys {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
            unset ::env($key)
        }
    }
    foreach {key value} $env {
        set ::env($key) $value
    }
    set ::env(BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc gen/build.tcl < /dev/null 2>@1} output]
    foreach key $keys {
        unset -nocomplain ::env($key)
    }
    foreach {key value} $saved {
        set ::env($key) $value
    }
    return [list $status $output]
}

proc written {folder} {
    return [glob -nocomplain -directory $folder -tails */*]
}

test build_refused_footer_writes_nothing {
    set folder build/tests/refused
    lassign [magic_build $folder {CELL foot_n0 FINGERS 0 W 1.50 L 0.15}] status output
    equal 1 $status
    if {![string match "*build.tcl: foot_n0: footer fingers 0 is below 1*" $output]} {
        error "no message in: $output"
    }
    equal {} [written $folder]
}

test build_garbled_footer_writes_nothing {
    set folder build/tests/garbled
    lassign [magic_build $folder {CELL foot_n4 FINGERS four W 1.50 L 0.15}] status output
    equal 1 $status
    if {![string match "*footer fingers 'four' is not a whole number*" $output]} {
        error "no message in: $output"
    }
    equal {} [written $folder]
}

test build_missing_footer_parameter {
    set folder build/tests/missing
    lassign [magic_build $folder {CELL foot_n4 FINGERS 4 W 1.50}] status output
    equal 1 $status
    if {![string match "*footer parameter l is missing*" $output]} {
        error "no message in: $output"
    }
    equal {} [written $folder]
}

test build_too_wide_footer_writes_nothing {
    set folder build/tests/wide
    lassign [magic_build $folder {CELL foot_n55 FINGERS 55 W 1.50 L 0.15}] status output
    equal 1 $status
    if {![string match "*60 sites wide, more than the 59 sites between taps*" $output]} {
        error "no message in: $output"
    }
    equal {} [written $folder]
}

test build_unknown_cell {
    set folder build/tests/unknown
    lassign [magic_build $folder {CELL nand9}] status output
    equal 1 $status
    if {![string match "*no recipe for cell 'nand9'*" $output]} {
        error "no message in: $output"
    }
}

test build_footer_at_another_drive {
    set folder build/tests/drive
    lassign [magic_build $folder {CELL foot_n3_w100_l25 FINGERS 3 W 1.00 L 0.25}] status output
    equal 0 $status
    foreach path {gds/foot_n3_w100_l25.gds lef/foot_n3_w100_l25.lef mag/foot_n3_w100_l25.mag} {
        if {![file exists [file join $folder $path]]} {
            error "$path not written"
        }
    }
}
