* vgnd: steady VVSS of the load block against the footer gate bias
* load block: foot_x4 and 77 inv_x1 in eleven chains of seven, with static inputs, so that the
* footer is 12 % of the load's NMOS width (6.0 um against 50 um) and half of the inputs are high
.option gmin=1e-15 abstol=1e-15

.subckt chain7 in out vdd vss vvss
xa in a vdd vss vvss inv_x1
xb a b vdd vss vvss inv_x1
xc b c vdd vss vvss inv_x1
xd c d vdd vss vvss inv_x1
xe d e vdd vss vvss inv_x1
xf e f vdd vss vvss inv_x1
xg f out vdd vss vvss inv_x1
.ends chain7

vdd vdd 0 {vdd}
vg vg 0 0
vhigh high 0 {vdd}
xchain1 high o1 vdd 0 vvss chain7
xchain2 0 o2 vdd 0 vvss chain7
xchain3 high o3 vdd 0 vvss chain7
xchain4 0 o4 vdd 0 vvss chain7
xchain5 high o5 vdd 0 vvss chain7
xchain6 0 o6 vdd 0 vvss chain7
xchain7 high o7 vdd 0 vvss chain7
xchain8 0 o8 vdd 0 vvss chain7
xchain9 high o9 vdd 0 vvss chain7
xchain10 0 o10 vdd 0 vvss chain7
xchain11 high o11 vdd 0 vvss chain7
xfooter vg vdd 0 vvss foot_x4

.control
op
let supply = v(vdd)
set supply = "$&supply"
dc vg 0 $supply 0.01
let vvss_nominal = v(vvss)
let points = length(vvss_nominal)
let steps = vvss_nominal[1, points - 1] - vvss_nominal[0, points - 2]
let rising = steps gt 1e-5
let rising_steps = mean(rising) * length(rising)
let span_v = vvss_nominal[0] - vvss_nominal[points - 1]
echo "rising_steps = $&rising_steps"
echo "span_v = $&span_v"
let snore_v = vvss_nominal[0]
echo "vvss_at_0v_v = $&snore_v"

* the same sweep with gmin cut tenfold; a steady VVSS must not move
option gmin=1e-16
dc vg 0 $supply 0.01
let shift = abs(v(vvss) - dc1.v(vvss))
let gmin_shift_mv = vecmax(shift) * 1000
echo "gmin_shift_mv = $&gmin_shift_mv"
.endc
.end
