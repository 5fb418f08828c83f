* sc_servo entry into hold with v9 at 1 V and at A2's ceiling

.param entry = {5*period}
.param watch = {20*period}
.param recovery = {400*period}
.param overdrive = 5m
.param settled = 0.5m
.csparam period = {period}
.csparam entry = {entry}
.csparam watch = {watch}
.csparam recovery = {recovery}
.csparam settled = {settled}

* sc_servo in the block: references through the plan's impedances, PTAT bias, out
* held at an offset from vcm, and R3 from v9 to the summing node
.subckt servo_bench v9 sum clk rst vdd vddc offset=0
braw raw_source 0 v = 0.2*(temper+273.15)/300.15
rraw raw_source vrefi_raw 67k
craw vrefi_raw 0 10p
rfilter vrefi_raw vrefi 10meg
cfilter vrefi 0 20p
bcm cm_source 0 v = 0.6*(temper+273.15)/300.15
rcm cm_source vcm 300k
ccm vcm 0 10p
bhold hold_source 0 v = 0.184*(temper+273.15)/300.15
rhold hold_source vhold 10meg
chold vhold 0 20p
* out stays below vdd, as A1's output does. Without the clamp the operating point
* can settle with out above vdd, s1ap on from its source side, and vcm pulled up
* through C5's switches in a loop of unity gain.
bout out 0 v = min(v(vcm) + offset, v(vdd))
xr3 v9 sum 0 r3
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
xdut out vcm vrefi_raw vrefi vhold v9 clk rst ibias vdd vddc 0 sc_servo
.ends servo_bench

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* In run with out at vcm and v9 at 1 V, as with 20 uA at tt, then rst rises. A2
* follows vhold, and the charge that C6 gives up comes from vrefi_raw through the
* hold switch. v9 and ci are both set, so A2 settles from its own operating point in
* the first microsecond, well ahead of the entry.
vrst rst 0 pwl(0 0 {entry} 0 {entry + 10n} {vdd})
xentry v9 sum clk rst vdd vddc servo_bench offset=0
.ic v(v9) = 1 v(xentry.xdut.ci) = {vrefi_level}

* The same from A2's ceiling, as above the rejection limit. Only ci is set, 5 mV
* below vrefi, and out sits 0.5 V above vcm, as in the windup deck, so the operating
* point finds v9 at the ceiling and the anti-windup holds phase 2 off.
xceiling v9_ceiling sum clk rst vdd vddc servo_bench offset=0.5
.ic v(xceiling.xdut.ci) = {vrefi_level - overdrive}

.options method=gear reltol=1e-3

.control
* meas prints name = value lines of its own, so they go to measures.txt and only
* the echoed figures reach legar.
let before = entry - period/20
let watched = entry + watch
let stop = entry + recovery
tran 50n $&stop

meas tran entry_v9 find v(v9) at=$&before >> measures.txt
meas tran vrefi_before find v(xentry.vrefi) at=$&before >> measures.txt
meas tran vrefi_low min v(xentry.vrefi) from=$&entry to=$&watched >> measures.txt
meas tran raw_low min v(xentry.vrefi_raw) from=$&entry to=$&watched >> measures.txt
meas tran ci_low min v(xentry.xdut.ci) from=$&entry to=$&watched >> measures.txt
echo "entry_v9_v = $&entry_v9"
echo "entry_vrefi_before_v = $&vrefi_before"
echo "entry_vrefi_low_v = $&vrefi_low"
echo "entry_raw_low_v = $&raw_low"
echo "entry_ci_low_v = $&ci_low"

meas tran ceiling_v9 find v(v9_ceiling) at=$&before >> measures.txt
meas tran ceiling_vrefi_before find v(xceiling.vrefi) at=$&before >> measures.txt
meas tran ceiling_vrefi_low min v(xceiling.vrefi) from=$&entry to=$&watched >> measures.txt
meas tran ceiling_raw_low min v(xceiling.vrefi_raw) from=$&entry to=$&watched >> measures.txt
meas tran ceiling_ci_low min v(xceiling.xdut.ci) from=$&entry to=$&watched >> measures.txt
echo "ceiling_v9_v = $&ceiling_v9"
echo "ceiling_vrefi_before_v = $&ceiling_vrefi_before"
echo "ceiling_vrefi_low_v = $&ceiling_vrefi_low"
echo "ceiling_raw_low_v = $&ceiling_raw_low"
echo "ceiling_ci_low_v = $&ceiling_ci_low"

* Time from the rst edge until the filtered vrefi has come back within 0.5 mV of its
* level ahead of the entry. A record too short for that leaves the measure failed.
let entry_target = vrefi_before - settled
let ceiling_target = ceiling_vrefi_before - settled
meas tran entry_back when v(xentry.vrefi)=$&entry_target rise=1 from=$&entry >> measures.txt
meas tran ceiling_back when v(xceiling.vrefi)=$&ceiling_target rise=1 from=$&entry >> measures.txt
let entry_recovery_s = entry_back - entry
let ceiling_recovery_s = ceiling_back - entry
echo "entry_recovery_s = $&entry_recovery_s"
echo "ceiling_recovery_s = $&ceiling_recovery_s"
.endc
.end
