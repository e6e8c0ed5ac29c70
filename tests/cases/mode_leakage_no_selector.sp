* stand-in cells of the mode leakage probe tests without modesel4
.subckt foot_x4 G VPWR VSS VVSS
bfoot VVSS VSS i = v(VVSS) * (v(G) > 0.5 * v(VPWR) ? 1e-3 : 77e-12 * pwr(10, 10 * min(v(G), 0.4)))
.ends foot_x4

.subckt inv_x1 A Y VPWR VSS VVSS
rleak VPWR VVSS 1e12
cvvss VVSS VSS 1f
.ends inv_x1
