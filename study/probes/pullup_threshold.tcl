# steady VVSS of the vgnd load block in Snore, with the gated inverters' pull-ups as drawn
# (pfet_01v8_hvt) and as standard-threshold pfet_01v8 of the same geometry
#   signoff extract signoff/deepfooter.toml inv_x1 foot_x4; tclsh study/probes/pullup_threshold.tcl

set corners {
    tt_085C_1v80 {tt 85 1.8}
    ss_085C_1v60 {ss 85 1.6}
    ss_115C_1v60 {ss 115 1.6}
}
set folder build/probes/pullup_threshold
file mkdir $folder

set f [open build/extracted/inv_x1.spice]
set inverter [read $f]
close $f
set f [open study/probes/vgnd_without_footer.sp]
set probe [read $f]
close $f

foreach pullup {pfet_01v8_hvt pfet_01v8} {
    set netlist [file normalize $folder/inv_x1_$pullup.spice]
    set f [open $netlist w]
    puts $f [string map [list sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__$pullup] $inverter]
    close $f
    dict for {corner spec} $corners {
        lassign $spec process temp vdd
        set deck [string map [list "\" ss\n" "\" $process\n" ".temp 115" ".temp $temp" \
            "vdd vdd 0 1.6" "vdd vdd 0 $vdd" "vhigh high 0 1.6" "vhigh high 0 $vdd" \
            build/extracted/inv_x1.spice $netlist] $probe]
        set path $folder/${pullup}_$corner.sp
        set f [open $path w]
        puts $f $deck
        close $f
        set output [exec ngspice -b $path 2>@1]
        regexp {with_footer_vvss_v = (\S+)} $output -> with
        regexp {without_footer_vvss_v = (\S+)} $output -> without
        puts [format "%-14s %-13s VVSS %.3f V with the footer, %.3f V without" $pullup $corner $with $without]
    }
}
