* modesel4: VG = S0 ? (S1 ? VPWR : V1) : (S1 ? V2 : 0), always-on
.SUBCKT modesel4 S1 S0 V1 V2 VG VPWR VSS VVSS
* select inverters
XN0 S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 S0B S0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN1 S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 S1B S1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* ML = S1 ? V2 : 0
XNV2 ML S1 V2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPV2 ML S1B V2 VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XNLO ML S1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
* MH = S1 ? VPWR : V1
XNV1 MH S1B V1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPV1 MH S1 V1 VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XPHI MH S1B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
* VG = S0 ? MH : ML
XNH VG S0 MH VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPH VG S0B MH VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XNL VG S0B ML VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPL VG S0 ML VPWR sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ENDS modesel4
