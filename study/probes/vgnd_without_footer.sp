* steady VVSS of the vgnd load block at ss, 115 C, gate at 0 V, with its footer and without it
* needs: signoff extract signoff/deepfooter.toml inv_x1 foot_x4, and runs from the project's root
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include "build/extracted/inv_x1.spice"
.include "build/extracted/foot_x4.spice"
.temp 115
.option gmin=1e-15 abstol=1e-15

.subckt chain7 in out vdd vss vvss
xa in a vdd vss vvss inv_x1
xb a b vdd vss vvss inv_x1
xc b c vdd vss vvss inv_x1
xd c d vdd vss vvss inv_x1
xe d e vdd vss vvss inv_x1
xf e f vdd vss vvss inv_x1
xg f out vdd vss vvss inv_x1
.ends chain7

vdd vdd 0 1.6
vhigh high 0 1.6
xchain1 high o1 vdd 0 vvss chain7
xchain2 0 o2 vdd 0 vvss chain7
xchain3 high o3 vdd 0 vvss chain7
xchain4 0 o4 vdd 0 vvss chain7
xchain5 high o5 vdd 0 vvss chain7
xchain6 0 o6 vdd 0 vvss chain7
xchain7 high o7 vdd 0 vvss chain7
xchain8 0 o8 vdd 0 vvss chain7
xchain9 high o9 vdd 0 vvss chain7
xchain10 0 o10 vdd 0 vvss chain7
xchain11 high o11 vdd 0 vvss chain7
* the footer's drains reach VVSS through rlink, which the second solve opens
rlink vvss drains 1m
xfooter 0 vdd 0 drains foot_x4

.control
op
echo "with_footer_vvss_v = $&v(vvss)"
alter rlink = 1e18
op
echo "without_footer_vvss_v = $&v(vvss)"
.endc
.end
