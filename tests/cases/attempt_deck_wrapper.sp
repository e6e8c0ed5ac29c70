* stand-in attempt: foot_x2 wrapped as foot_x4
.subckt foot_x4 G VPWR VSS VVSS
xhalf G VPWR VSS VVSS foot_x2
.ends foot_x4
