* modesel4: VG = S1 ? (S0 ? VPWR : V2) : (S0 ? V1 : 0), always-on
.SUBCKT modesel4 S1 S0 V1 V2 VG VPWR VSS VVSS
* select inverters
XN0 S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 S0B S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 S1B S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* ML = S0 ? V1 : 0
XNV1 ML S0 V1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPV1 ML S0B V1 VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XNLO ML S0B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* MH = S0 ? VPWR : V2
XNV2 MH S0B V2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPV2 MH S0 V2 VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XPHI MH S0B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
* VG = S1 ? MH : ML
XNH VG S1 MH VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPH VG S1B MH VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XNL VG S1B ML VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPL VG S1 ML VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ENDS modesel4
