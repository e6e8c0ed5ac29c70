# settings of the footer sweep's block for blocks/chain32/flow.tcl

# the netlist is the one that make sweep generates from the list, never the committed copy in
# blocks/sweep, which only the rebuilt check reads and which is stale after a change of the list
set design sweep
set build [setting BUILD build/sweep/block]
set netlist [setting NETLIST build/sweep/sweep.v]
set list [setting LIST signoff/sweep.list]
require $list
source gen/sweep.tcl
set footers [lmap footer [sweep::read_list $list] {lindex $footer 0}]
set cells [list tap fill {*}$footers]

# no Liberty: the footers link from their LEF, and the flow places every cell itself
set liberty ""
set lef_folders {build/lef build/sweep/lef}
set row_count auto

set analog_nets {vg}
set analog_pins {}
foreach name $footers {
    dict set analog_pins $name {G vg}
}
