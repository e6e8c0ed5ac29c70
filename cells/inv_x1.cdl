* inv_x1: gated inverter, NMOS source on VVSS
.SUBCKT inv_x1 A Y VPWR VSS VVSS
XMN Y A VVSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS inv_x1
