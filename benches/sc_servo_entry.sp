* sc_servo entry into hold with v9 at 1 V

.param entry = {5*period}
.param watch = {20*period}
.csparam period = {period}
.csparam entry = {entry}
.csparam watch = {watch}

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

.options method=gear reltol=1e-3

.control
* meas prints name = value lines of its own, so they go to measures.txt and only
* the echoed figures reach legar.
let before = entry - period/20
let stop = entry + watch
tran 50n $&stop

meas tran entry_v9 find v(v9) at=$&before >> measures.txt
meas tran vrefi_before find v(xentry.vrefi) at=$&before >> measures.txt
meas tran vrefi_low min v(xentry.vrefi) from=$&entry to=$&stop >> measures.txt
meas tran raw_low min v(xentry.vrefi_raw) from=$&entry to=$&stop >> measures.txt
meas tran ci_low min v(xentry.xdut.ci) from=$&entry to=$&stop >> measures.txt
echo "entry_v9_v = $&entry_v9"
echo "entry_vrefi_before_v = $&vrefi_before"
echo "entry_vrefi_low_v = $&vrefi_low"
echo "entry_raw_low_v = $&raw_low"
echo "entry_ci_low_v = $&ci_low"
.endc
.end
