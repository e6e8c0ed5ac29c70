* footer_width: foot_x2 in place of foot_x4, for the modes and vgnd benches
.subckt foot_x4 G VPWR VSS VVSS
xhalf G VPWR VSS VVSS foot_x2
.ends foot_x4
