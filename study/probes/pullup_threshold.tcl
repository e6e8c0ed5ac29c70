# steady VVSS of the load block in Snore, with the gated inverters' pull-ups as drawn
# (pfet_01v8_hvt) and as standard-threshold pfet_01v8 of the same geometry
#   signoff extract signoff/deepfooter.toml inv_x1 foot_x4
#   tclsh study/probes/pullup_threshold.tcl [-deck D] [-inverter N] [-models M] [-folder F] [CORNER ...]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tests/lib/spice.tcl

set drawn sky130_fd_pr__pfet_01v8_hvt
set figure_names {supply_v with_footer_vvss_v without_footer_vvss_v}

# the inverter with every drawn pull-up replaced by the given device
proc pullup_netlist {inverter pullup} {
    set text [spice::read_text $inverter]
    set count [regsub -all "\\m$::drawn\\M" $text sky130_fd_pr__$pullup text]
    if {$count == 0} {
        error "$inverter holds no $::drawn device, so its pull-ups cannot be swapped"
    }
    return $text
}

# a run of ngspice whose output names an error or an aborted solve is void
proc probe_run {folder deck corner} {
    set output [spice::run $folder $deck]
    if {[regexp -nocase -line {^.*(\merror\M|aborted).*$} $output line]} {
        error "ngspice reported on $folder/run.sp: [string trim $line]"
    }
    set figures [spice::figures $output $::figure_names]
    set vdd [lindex [spice::corner_setting $corner] 2]
    if {abs([dict get $figures supply_v] - $vdd) > 1e-3} {
        error "$folder/run.sp ran at [dict get $figures supply_v] V where $corner needs $vdd V,\
            so its supply does not follow {vdd}"
    }
    return $figures
}

proc probe {arguments} {
    set deck study/probes/vgnd_without_footer.sp
    set inverter build/extracted/inv_x1.spice
    set folder build/probes/pullup_threshold
    set models {}
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -deck - -inverter - -models - -folder {
                if {[llength $arguments] == 0} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments [string range $word 1 end]]
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                spice::corner_setting $word
                lappend corners $word
            }
        }
    }
    if {[llength $corners] == 0} {
        set corners {tt_085C_1v80 ss_085C_1v60 ss_115C_1v60}
    }
    set models [spice::model_file $models]
    file mkdir $folder

    foreach pullup {pfet_01v8_hvt pfet_01v8} {
        set netlist [file normalize $folder/inv_x1_$pullup.spice]
        set text [pullup_netlist $inverter $pullup]
        set f [open $netlist w]
        puts -nonewline $f $text
        close $f
        foreach corner $corners {
            set text [spice::corner_deck $deck $corner $models pullup_threshold [dict create inv_x1.spice $netlist]]
            set figures [probe_run $folder/${pullup}_$corner $text $corner]
            puts [format "%-14s %-13s VVSS %.3f V with the footer, %.3f V without" $pullup $corner \
                [dict get $figures with_footer_vvss_v] [dict get $figures without_footer_vvss_v]]
        }
    }
}

if {[catch {probe $argv} message]} {
    puts stderr "pullup_threshold: $message"
    exit 1
}
