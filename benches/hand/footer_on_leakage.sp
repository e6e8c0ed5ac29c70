* leakage of foot_x16 with G high, tt, 85 C, 1.80 V, from the devices' own gate currents
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/foot_x16.spice"
.option gmin=1e-15 abstol=1e-15
.temp 85

vg g 0 1.8
vpwr vpwr 0 1.8
vss vss 0 0
vvss vvss 0 0
xfooter g vpwr vss vvss foot_x16

.control
op

* gate current of every finger; drain, source and body all sit at 0 V
let gate = 0
let gate = gate + @m.xfooter.x0.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x0.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x0.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x1.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x1.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x1.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x2.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x2.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x2.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x3.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x3.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x3.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x4.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x4.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x4.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x5.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x5.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x5.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x6.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x6.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x6.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x7.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x7.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x7.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x8.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x8.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x8.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x9.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x9.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x9.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x10.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x10.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x10.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x11.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x11.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x11.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x12.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x12.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x12.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x13.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x13.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x13.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x14.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x14.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x14.msky130_fd_pr__nfet_01v8[igb]
let gate = gate + @m.xfooter.x15.msky130_fd_pr__nfet_01v8[igs] + @m.xfooter.x15.msky130_fd_pr__nfet_01v8[igd] + @m.xfooter.x15.msky130_fd_pr__nfet_01v8[igb]

* VPWR reaches only wiring capacitance, so its DC current is taken as simulated
let devices = (gate - i(vpwr)) * 1.8 * 1e9
let supplies = (-i(vg) - i(vpwr)) * 1.8 * 1e9
echo "devices_nw = $&devices"
echo "supplies_nw = $&supplies"
.endc
.end
