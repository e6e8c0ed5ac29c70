* stand-in attempt: a deck that brings the modes bench along
.subckt foot_x4 G VPWR VSS VVSS
xhalf G VPWR VSS VVSS foot_x2
.ends foot_x4
.include ../../benches/modes.sp
