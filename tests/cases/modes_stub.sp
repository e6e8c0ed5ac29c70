* stand-in cells for the modes bench
* modesel4: the selected level plus offset_00 to offset_11, through 1 kohm into 10 fF. It draws
* 1.8 uA from its own supply, which the load's leakage must not hold. Each select reaches the
* pick through stub_s1_ohm or stub_s0_ohm into 100 fF.
.subckt modesel4 S1 S0 V1 V2 VG VPWR VSS VVSS
rs1 S1 s1_late {stub_s1_ohm}
cs1 s1_late VSS 100f
rs0 S0 s0_late {stub_s0_ohm}
cs0 s0_late VSS 100f
bpick pick VSS v = (v(s1_late) > v(VPWR) / 2 ? (v(s0_late) > v(VPWR) / 2 ? v(VPWR) + offset_11 : v(V2) + offset_10)
+ : (v(s0_late) > v(VPWR) / 2 ? v(V1) + offset_01 : offset_00))
rpick pick VG 1k
cvg VG VSS 10f
rsupply VPWR VSS 1meg
.ends modesel4

* foot_x4: the mode is read from the gate level. Each mode draws stub_leak_00 to stub_leak_11 (pA)
* from VPWR and holds VVSS at stub_vvss_00 to stub_vvss_10 through stub_hold_ohm. Above half the
* supply the footer is stub_on_ohm from VVSS to VSS. The diode carries gmin across VVSS, so that
* VVSS is the held level over 1 + stub_hold_ohm * gmin. A pulse of stub_bump_a from
* stub_bump_at for stub_bump_width lifts VVSS in every transient.
.model dleak d is=1e-30
.subckt foot_x4 G VPWR VSS VVSS
bleak VPWR VSS i = 1e-12 * (v(G) < v1_level / 2 ? stub_leak_00 : (v(G) < (v1_level + v2_level) / 2 ? stub_leak_01
+ : (v(G) < (v2_level + v(VPWR)) / 2 ? stub_leak_10 : stub_leak_11)))
bhold hold VSS v = v(G) < v1_level / 2 ? stub_vvss_00 : (v(G) < (v1_level + v2_level) / 2 ? stub_vvss_01
+ : (v(G) < (v2_level + v(VPWR)) / 2 ? stub_vvss_10 : 0))
rhold hold VVSS {stub_hold_ohm}
dgmin VSS VVSS dleak
bon VVSS VSS i = v(G) > v(VPWR) / 2 ? v(VVSS) / stub_on_ohm : 0
ibump VSS VVSS pulse(0 {stub_bump_a} {stub_bump_at} 10p 10p {stub_bump_width} 10n)
.ends foot_x4

* inv_x1: stub_load_f of VVSS capacitance each
.subckt inv_x1 A Y VPWR VSS VVSS
ry Y VSS 1meg
cvvss VVSS VSS {stub_load_f}
.ends inv_x1
