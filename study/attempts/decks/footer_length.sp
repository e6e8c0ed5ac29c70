* footer_length: foot_x4's four fingers at L 0.50 um, for the modes and vgnd benches
* A schematic-level footer stands in for a drawn one. Its fingers keep the drawn W of 1.50 um and
* the drawn diffusion on VVSS and VSS, and it has no wiring.
.subckt foot_x4 G VPWR VSS VVSS
xfingers VVSS G VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.2475 pd=1.83 as=0.35625 ps=2.725 m=4
.ends foot_x4
