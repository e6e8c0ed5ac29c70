* isolated_pwell: the load's NMOS bodies on VVSS in a deep n-well tied to VPWR, for the modes and vgnd benches
* This netlist stands in for a layout. The region is the load's 77 cells as eleven rows of seven
* (9.66 um by 59.84 um), without taps or the deep n-well's margins, which would only add to its
* junctions. The rows' VSS rail carries the p-well ties, so each inverter's VSS pin is on VVSS.
.subckt inv_x1 A Y VPWR VSS VVSS
xisolated A Y VPWR VVSS VVSS inv_x1_extracted
.ends inv_x1

* deep n-well to substrate over the whole region (578.05 um2, 139.0 um), on the load's supply
xdeep_well 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=578.05 perim=139.0

* p-well to deep n-well, the p-well strips below each row's n-well edge at 2.39 um: one strip
* at the bottom row and five shared by flipped pairs (253.97 um2, 168.5 um)
* The kit's pw2dn drops its current in ngspice once its anode is off 0 V (113 pA went missing
* at ss and VVSS settled at 66 uV), so a replica with its anode on ground takes the bias of
* VPWR over VVSS, and fwell passes the replica's current from VPWR into VVSS.
ewell well_bias 0 vdd vvss 1
vwell well_bias well_cathode 0
xisolated_well 0 well_cathode sky130_fd_pr__model__parasitic__diode_pw2dn area=253.97 perim=168.5
fwell vdd vvss vwell 1
