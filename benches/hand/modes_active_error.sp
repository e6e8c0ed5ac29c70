* device figures for the footer gate error of modesel4 in Active mode, tt, 85 C
* VG is pulled to VDD through two pfet_01v8_hvt of W 2 (VDD to MH, then MH to VG), while the
* off transmission gates from VG to ML (at V2) and from MH to V1 leak; junction leakage is left out
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-15 abstol=1e-15
.temp 85
.include ../levels.sp

* on-resistance of one pfet, |Vgs| 1.8 V, |Vds| 10 mV
von_s son 0 1.8
von_d don 0 1.79
xon don 0 son son sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15

* VG (1.8 V) to ML (V2): pfet with its gate at VG, nfet with its gate at 0
vvg_ps vgp 0 1.8
vvg_p dvgp 0 {v2_level}
xvg_p dvgp vgp vgp vgp sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
vvg_ns svgn 0 {v2_level}
vvg_n dvgn 0 1.8
xvg_n dvgn 0 svgn 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15

* MH (1.8 V) to V1: the same pair
vmh_ps mhp 0 1.8
vmh_p dmhp 0 {v1_level}
xmh_p dmhp mhp mhp mhp sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
vmh_ns smhn 0 {v1_level}
vmh_n dmhn 0 1.8
xmh_n dmhn 0 smhn 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15

.control
op
let r_on = 0.01 / abs(i(von_d))
let leak_vg = abs(i(vvg_p)) + abs(i(vvg_n))
let leak_mh = abs(i(vmh_p)) + abs(i(vmh_n))
echo "r_on_ohm = $&r_on"
echo "leak_vg_a = $&leak_vg"
echo "leak_mh_a = $&leak_mh"
.endc
.end
