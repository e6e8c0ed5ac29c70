* charge of each source of modesel4 while V1 rises to VG, tt, 85 C, 1.80 V, input transition 0.12 ns, load 30 fF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/modesel4.spice"
.option gmin=1e-15 abstol=1e-15
.temp 85

* Dream (S1 low, S0 high), so VG follows V1 through two transmission gates
vpwr vpwr 0 1.8
vss vss 0 0
vvss vvss 0 0
vs1 s1 0 0
vs0 s0 0 1.8
vv2 v2 0 0
xselect s1 s0 v1 v2 vg vpwr vss vvss modesel4

* the characteriser's edge: a ramp of 0.2 ns at 0.2 ns, with 1.95 ns to settle before 2.35 ns
vv1 v1 0 dc 0 pwl(0 0 0.2n 0 0.4n 1.8)
vload vg vgload 0
cload vgload 0 30f

.control
set num_threads=1
tran 1p 2.35n 0 2p

* charge delivered by each source over the edge, leakage at the end taken off
foreach source vpwr vss vvss vs1 vs0 vv1 vv2
  meas tran total integ i($source) from=0 to=2.35n
  meas tran final find i($source) at=2.34n
  let charge = -(total - final * 2.35e-9) * 1e15
  echo "{$source}_charge_fc = $&charge"
end
meas tran load integ i(vload) from=0 to=2.35n
let charge = load * 1e15
echo "load_charge_fc = $&charge"

* internal energy of the rising edge as the characteriser takes it, from VPWR alone
meas tran supply integ i(vpwr) from=0 to=2.35n
meas tran supply_final find i(vpwr) at=2.34n
let energy = -(supply - supply_final * 2.35e-9) * 1.8 * 1e15
echo "rise_energy_fj = $&energy"
.endc
.end
