* footer: on-resistance and off-current of each footer, and their spreads over the drives
.option gmin=1e-15 abstol=1e-15

vdd vdd 0 {vdd}
vg2 g2 0 {vdd}
vd2 d2 0 0.05
xfoot2 g2 vdd 0 d2 foot_x2
vg4 g4 0 {vdd}
vd4 d4 0 0.05
xfoot4 g4 vdd 0 d4 foot_x4
vg8 g8 0 {vdd}
vd8 d8 0 0.05
xfoot8 g8 vdd 0 d8 foot_x8
vg16 g16 0 {vdd}
vd16 d16 0 0.05
xfoot16 g16 vdd 0 d16 foot_x16

.control
* on: gates at VDD, VVSS forced to 50 mV; Ron times fingers should not move with the drive
op
let supply = v(vdd)
set supply = "$&supply"
let ron = vector(4)
let ron[0] = 0.05 / abs(i(vd2))
let ron[1] = 0.05 / abs(i(vd4))
let ron[2] = 0.05 / abs(i(vd8))
let ron[3] = 0.05 / abs(i(vd16))
let fingers = vector(4)
let fingers[0] = 2
let fingers[1] = 4
let fingers[2] = 8
let fingers[3] = 16
let ron_finger = ron * fingers
let ron_spread = 100 * (vecmax(ron_finger) / vecmin(ron_finger) - 1)
let value = ron[0]
echo "foot_x2_ron_ohm = $&value"
let value = ron[1]
echo "foot_x4_ron_ohm = $&value"
let value = ron[2]
echo "foot_x8_ron_ohm = $&value"
let value = ron[3]
echo "foot_x16_ron_ohm = $&value"
echo "ron_spread_pct = $&ron_spread"

* off: gates at 0 V, VVSS forced to VDD; off-current over fingers should not move either
alter vg2 dc = 0
alter vg4 dc = 0
alter vg8 dc = 0
alter vg16 dc = 0
alter vd2 dc = $supply
alter vd4 dc = $supply
alter vd8 dc = $supply
alter vd16 dc = $supply
op
let ioff = vector(4)
let ioff[0] = abs(i(vd2)) * 1e12
let ioff[1] = abs(i(vd4)) * 1e12
let ioff[2] = abs(i(vd8)) * 1e12
let ioff[3] = abs(i(vd16)) * 1e12
let fingers = vector(4)
let fingers[0] = 2
let fingers[1] = 4
let fingers[2] = 8
let fingers[3] = 16
let ioff_finger = ioff / fingers
let ioff_spread = 100 * (vecmax(ioff_finger) / vecmin(ioff_finger) - 1)
let value = ioff[0]
echo "foot_x2_ioff_pa = $&value"
let value = ioff[1]
echo "foot_x4_ioff_pa = $&value"
let value = ioff[2]
echo "foot_x8_ioff_pa = $&value"
let value = ioff[3]
echo "foot_x16_ioff_pa = $&value"
echo "ioff_spread_pct = $&ioff_spread"
.endc
.end
