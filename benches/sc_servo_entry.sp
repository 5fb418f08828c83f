* sc_servo entry into hold with v9 at 1 V and at A2's ceiling

.param entry = {5*period}
.param watch = {20*period}
.param recovery = {650*period}
.param overdrive = 5m
.param settled = 0.5m
.csparam period = {period}
.csparam entry = {entry}
.csparam watch = {watch}
.csparam recovery = {recovery}
.csparam settled = {settled}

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
* meas output goes to measures.txt, so that legar reads only the echoed figures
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
