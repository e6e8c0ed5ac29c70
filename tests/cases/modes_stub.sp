* stand-in cells for the modes bench: the footer gate is the selected level plus an
* offset for each code, set by the parameters offset_00 to offset_11
.subckt modesel4 S1 S0 V1 V2 VG VPWR VSS VVSS
bvg VG VSS v = (v(S1) > 0.9 ? (v(S0) > 0.9 ? v(VPWR) + offset_11 : v(V2) + offset_10)
+ : (v(S0) > 0.9 ? v(V1) + offset_01 : offset_00))
.ends modesel4
.subckt foot_x4 G VPWR VSS VVSS
cg G VSS 10f
rd VVSS VSS 1meg
.ends foot_x4
