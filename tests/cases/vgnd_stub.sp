* stand-in cells for the vgnd bench: the footer forces VVSS to a given curve of its gate,
* vvss = top - slope * v(G) plus a bump of bump_v over the sweep step that ends at bump_at
.subckt foot_x4 G VPWR VSS VVSS
bvvss VVSS VSS v = top - slope * v(G) + (v(G) > bump_at - 0.005 ? bump_v : 0)
.ends foot_x4
.subckt inv_x1 A Y VPWR VSS VVSS
ry Y VSS 1meg
.ends inv_x1
