* footer: on-resistance and off-current of each footer
.option gmin=1e-15 abstol=1e-15

vg4 g4 0 {vdd}
vd4 d4 0 0.05
xfoot4 g4 vdd 0 d4 foot_x4
vg16 g16 0 {vdd}
vd16 d16 0 0.05
xfoot16 g16 vdd 0 d16 foot_x16
vdd vdd 0 {vdd}

.control
* on: gate at VDD, VVSS forced to 50 mV
op
let supply = v(vdd)
set supply = "$&supply"
let ron4 = 0.05 / abs(i(vd4))
let ron16 = 0.05 / abs(i(vd16))
echo "foot_x4_ron_ohm = $&ron4"
echo "foot_x16_ron_ohm = $&ron16"
let per_finger = ron4 * 4
echo "foot_x4_ron_finger_ohm = $&per_finger"
let per_finger = ron16 * 16
echo "foot_x16_ron_finger_ohm = $&per_finger"

* off: gate at 0 V, VVSS forced to VDD
alter vg4 dc = 0
alter vg16 dc = 0
alter vd4 dc = $supply
alter vd16 dc = $supply
op
let ioff4 = abs(i(vd4)) * 1e12
let ioff16 = abs(i(vd16)) * 1e12
echo "foot_x4_ioff_pa = $&ioff4"
echo "foot_x16_ioff_pa = $&ioff16"
let per_finger = ioff4 / 4
echo "foot_x4_ioff_finger_pa = $&per_finger"
let per_finger = ioff16 / 16
echo "foot_x16_ioff_finger_pa = $&per_finger"
.endc
.end
