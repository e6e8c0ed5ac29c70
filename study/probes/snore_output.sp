* gated inv_x1 with its output low, read by an always-on kit inverter, in Active and in Snore
* needs: signoff extract signoff/deepfooter.toml inv_x1 sky130_fd_sc_hd__inv_1
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/inv_x1.spice"
.include "build/extracted/sky130_fd_sc_hd__inv_1.spice"
.option gmin=1e-15 abstol=1e-15
.temp 85

vdd vdd 0 1.8
vrx vddrx 0 1.8
va a 0 1.8
vvss vvss 0 0

xgated a y vdd 0 vvss inv_x1
xreceiver y 0 0 vddrx vddrx out sky130_fd_sc_hd__inv_1

.control
op
let y_v = v(y)
let receiver_ua = -i(vrx) * 1e6
echo "active_y_v = $&y_v"
echo "active_receiver_ua = $&receiver_ua"
alter vvss dc = 0.9
op
let y_v = v(y)
let receiver_ua = -i(vrx) * 1e6
echo "snore_y_v = $&y_v"
echo "snore_receiver_ua = $&receiver_ua"
.endc
.end
