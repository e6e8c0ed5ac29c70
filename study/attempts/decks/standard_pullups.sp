* standard_pullups: the load's pull-ups as pfet_01v8 in place of pfet_01v8_hvt, for the modes and vgnd benches
* A schematic-level inv_x1 stands in for the drawn one, which would leave out the HVTP layer.
* Both devices keep the drawn geometry and diffusion, and the cell has no wiring.
.subckt inv_x1 A Y VPWR VSS VVSS
xpullup Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpulldown Y A VVSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 pd=1.88 as=0.1885 ps=1.88
.ends inv_x1
