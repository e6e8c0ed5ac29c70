* stand-in cells for the vgnd bench whose VVSS moves with gmin: a source of base + slope * v(G)
* feeds VVSS through 10 Tohm, and a reverse-biased diode on VVSS carries gmin to VSS, so that
* VVSS is the source over 1 + 1e13 * gmin
.model dleak d is=1e-30
.subckt foot_x4 G VPWR VSS VVSS
bsource feed VSS v = base + slope * v(G)
rfeed feed VVSS 1e13
dgmin VSS VVSS dleak
.ends foot_x4
.subckt inv_x1 A Y VPWR VSS VVSS
ry Y VSS 1meg
.ends inv_x1
