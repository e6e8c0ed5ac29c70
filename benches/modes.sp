* modes: modesel4 drives foot_x4 under the load block, steady state and wake-up of each mode
.option gmin=1e-15 abstol=1e-15
.include levels.sp
.include load.sp

* modesel4 has a supply of its own, so that vdd carries the load's current alone
vdd vdd 0 {vdd}
vdd_select vdd_select 0 {vdd}
vhigh high 0 {vdd}
vsel1 s1 0 dc 0 pulse(0 0 0 20p 20p 1 2)
vsel0 s0 0 dc 0 pulse(0 0 0 20p 20p 1 2)
vbias1 v1 0 {v1_level}
vbias2 v2 0 {v2_level}
xselect s1 s0 v1 v2 vg vdd_select 0 vvss modesel4
xload vdd 0 vvss high load_block

* footer current into its VVSS pin
vfooter vvss vvss_footer 0
xfooter vg vdd 0 vvss_footer foot_x4

.control
* figures of codes 00, 01, 10 and 11 (Snore, Dream, Sleep, Active), kept in the constant plot
* because each analysis below opens a plot of its own
setplot const
let leak_pa = vector(4) * 0
let vg_v = vector(4) * 0
let vvss_v = vector(4) * 0
let vvss_low_gmin_v = vector(4) * 0
let error_mv = vector(4) * 0
let wake_ns = vector(4) * 0
let wake_from_v = vector(4) * 0
let energy_fj = vector(4) * 0
let charge_fc = vector(4) * 0
let wake_select_ns = vector(4) * 0
let awake_select = vector(4) * 0

op
let supply = v(vdd_select)
set supply = "$&supply"
let half = supply / 2
set half = "$&half"

* steady states
foreach code 0 1 2 3
  let s1_level = floor($code / 2) * $supply
  let s0_level = ($code - 2 * floor($code / 2)) * $supply
  alter vsel1 dc = $&s1_level
  alter vsel0 dc = $&s0_level
  op
  let leak_pa[$code] = -i(vdd) * 1e12
  let vg_v[$code] = v(vg)
  let vvss_v[$code] = v(vvss)
  let level = ($code eq 1) * v(v1) + ($code eq 2) * v(v2) + ($code eq 3) * v(vdd_select)
  let error_mv[$code] = abs(v(vg) - level) * 1000
end

* wake-up from Snore, Dream and Sleep, S1 and S0 rising to 11 at 0.1 ns
* the window runs from VG through half the supply to VVSS below 10 mV, and is empty when VVSS is
* already below 10 mV as it opens
foreach code 0 1 2
  let s1_level = floor($code / 2) * $supply
  let s0_level = ($code - 2 * floor($code / 2)) * $supply
  alter vsel1 dc = $&s1_level
  alter vsel0 dc = $&s0_level
  alter @vsel1[pulse] = [ $&s1_level $supply 0.1n 20p 20p 1 2 ]
  alter @vsel0[pulse] = [ $&s0_level $supply 0.1n 20p 20p 1 2 ]
  tran 1p 2n 0 1p
  meas tran vg_cross_s when v(vg)=$half rise=1

  * the same wake-up from the edge of the select that moves (both leave Snore), to VVSS below 10 mV
  * for good; a VVSS that ends above 10 mV leaves the time unset
  let select_s = 0
  if $code lt 2
    meas tran s1_cross_s when v(s1)=$half rise=1
    let select_s = s1_cross_s
  end
  if $code ne 1
    meas tran s0_cross_s when v(s0)=$half rise=1
    let select_s = (s0_cross_s gt select_s) * s0_cross_s + (s0_cross_s le select_s) * select_s
  end
  meas tran vvss_select_v find v(vvss) at=$&select_s
  let vvss_end = v(vvss)[length(v(vvss)) - 1]
  if vvss_select_v lt 0.01
    let awake_select[$code] = 1
  end
  if vvss_select_v ge 0.01 and vvss_end lt 0.01
    meas tran settled_s when v(vvss)=0.01 fall=last
    let wake_select_ns[$code] = (settled_s - select_s) * 1e9
    let awake_select[$code] = 1
  end
  meas tran vvss_cross_v find v(vvss) at=$&vg_cross_s
  let wake_from_v[$code] = vvss_cross_v
  if vvss_cross_v ge 0.01
    meas tran awake_s when v(vvss)=0.01 fall=1 td=$&vg_cross_s
    let power = v(vvss) * i(vfooter)
    meas tran energy_j integ power from=$&vg_cross_s to=$&awake_s
    meas tran charge_c integ i(vfooter) from=$&vg_cross_s to=$&awake_s
    let wake_ns[$code] = (awake_s - vg_cross_s) * 1e9
    let energy_fj[$code] = energy_j * 1e15
    let charge_fc[$code] = charge_c * 1e15
  end
end

let wake_from_v[3] = vvss_v[3]

* steady states again with gmin cut tenfold
option gmin=1e-16
foreach code 0 1 2 3
  let s1_level = floor($code / 2) * $supply
  let s0_level = ($code - 2 * floor($code / 2)) * $supply
  alter vsel1 dc = $&s1_level
  alter vsel0 dc = $&s0_level
  op
  let vvss_low_gmin_v[$code] = v(vvss)
end

* figures of each mode
let index = 0
foreach mode snore dream sleep active
  let value = leak_pa[index]
  echo "{$mode}_leak_pa = $&value"
  let value = vg_v[index]
  echo "{$mode}_vg_v = $&value"
  let value = vvss_v[index]
  echo "{$mode}_vvss_v = $&value"
  let value = wake_from_v[index]
  echo "{$mode}_wake_from_v = $&value"
  let value = wake_ns[index]
  echo "{$mode}_wake_ns = $&value"
  let value = energy_fj[index]
  echo "{$mode}_wake_energy_fj = $&value"
  let value = charge_fc[index]
  echo "{$mode}_wake_charge_fc = $&value"
  let value = charge_fc[index] * $supply
  echo "{$mode}_resupply_fj = $&value"
  let index = index + 1
end

* footer gate against the level that S1 S0 selects
let worst_mv = vecmax(error_mv)
echo "vg_error_mv = $&worst_mv"
let value = error_mv[0]
echo "vg_error_00_mv = $&value"
let value = error_mv[1]
echo "vg_error_01_mv = $&value"
let value = error_mv[2]
echo "vg_error_10_mv = $&value"
let value = error_mv[3]
echo "vg_error_11_mv = $&value"

* ratios of neighbouring modes
* a ratio over 0 is not printed, so that its row fails for want of a value
if leak_pa[0] ne 0
  let value = leak_pa[1] / leak_pa[0]
  echo "leak_dream_over_snore = $&value"
end
if leak_pa[1] ne 0
  let value = leak_pa[2] / leak_pa[1]
  echo "leak_sleep_over_dream = $&value"
end
if leak_pa[2] ne 0
  let value = leak_pa[3] / leak_pa[2]
  echo "leak_active_over_sleep = $&value"
end
if wake_ns[1] ne 0
  let value = wake_ns[0] / wake_ns[1]
  echo "wake_snore_over_dream = $&value"
end
if wake_ns[2] ne 0
  let value = wake_ns[1] / wake_ns[2]
  echo "wake_dream_over_sleep = $&value"
end
let value = wake_ns[2]
echo "wake_sleep_ns = $&value"

* wake-up from the select edge, printed only when every mode settles below 10 mV
if awake_select[0] and awake_select[1] and awake_select[2]
  let value = wake_select_ns[0]
  echo "snore_wake_select_ns = $&value"
  let value = wake_select_ns[1]
  echo "dream_wake_select_ns = $&value"
  let value = wake_select_ns[2]
  echo "sleep_wake_select_ns = $&value"
  let value = (wake_select_ns[0] le wake_select_ns[1]) + (wake_select_ns[1] le wake_select_ns[2])
  echo "wake_select_inversions = $&value"
end

* order of neighbouring modes
let value = (leak_pa[0] ge leak_pa[1]) + (leak_pa[1] ge leak_pa[2]) + (leak_pa[2] ge leak_pa[3])
echo "leak_inversions = $&value"
let value = (wake_ns[0] le wake_ns[1]) + (wake_ns[1] le wake_ns[2])
echo "wake_inversions = $&value"

* gmin shift
let shift_mv = vecmax(abs(vvss_low_gmin_v - vvss_v)) * 1000
echo "gmin_shift_mv = $&shift_mv"

* spacing of the modes as points of wake-up over Snore's against log leakage, scaled from
* Snore (0) to Active (1)
let spaced = (wake_ns[0] ne 0) * (vecmin(leak_pa) gt 0) * (leak_pa[3] ne leak_pa[0])
if spaced
  let x = wake_ns / wake_ns[0]
  let y = (log10(leak_pa) - log10(leak_pa[0])) / (log10(leak_pa[3]) - log10(leak_pa[0]))
  let gaps = vector(3) * 0
  let gaps[0] = sqrt((x[1] - x[0]) ^ 2 + (y[1] - y[0]) ^ 2)
  let gaps[1] = sqrt((x[2] - x[1]) ^ 2 + (y[2] - y[1]) ^ 2)
  let gaps[2] = sqrt((x[3] - x[2]) ^ 2 + (y[3] - y[2]) ^ 2)
  if vecmin(gaps) gt 0
    let value = 100 * (vecmax(gaps) / vecmin(gaps) - 1)
    echo "gap_spread_pct = $&value"
  end
end
.endc
.end
