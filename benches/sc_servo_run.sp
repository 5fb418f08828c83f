* sc_servo integration, hold, release and clock phases

.param release = {4.75*period}
.param settle = {5*period}
.param periods = 100
.param out_offset = 0.01
.csparam period = {period}
.csparam release = {release}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam out_offset = {out_offset}
.csparam half = {vdd/2}

* supply, clock and stiff summing node
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* Instances with out 10 mV above and below vcm, in hold until the release in the
* middle of a phase 1. Each has a clock supply of its own.
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
vddc_up vddc_up 0 {vdd}
vddc_down vddc_down 0 {vdd}
xup v9_up sum clk rst vdd vddc_up servo_bench offset={out_offset}
xdown v9_down sum clk rst vdd vddc_down servo_bench offset={-out_offset}

* With reltol 1e-3 the offset moves by 0.6 mV at tt, and 1e-4 holds it within
* 0.02 mV of 1e-5.
.options method=gear reltol=1e-4

.control
* meas output goes to measures.txt, so that legar reads only the echoed figures
let span = periods*period
let held = release - period/20
let start = held + settle
let end = start + span
let stop = end + period/4
tran 50n $&stop

* hold, release and slopes, all mid phase 1
meas tran up_held find v(v9_up) at=$&held >> measures.txt
meas tran down_held find v(v9_down) at=$&held >> measures.txt
meas tran vhold_up find v(xup.vhold) at=$&held >> measures.txt
meas tran vhold_down find v(xdown.vhold) at=$&held >> measures.txt
meas tran up_start find v(v9_up) at=$&start >> measures.txt
meas tran down_start find v(v9_down) at=$&start >> measures.txt

* The slopes are read on C6, v9 less vrefi. vrefi takes a kick from ap at the release
* and recovers through its 200 us filter, and A2 carries that drift onto v9 in both
* instances alike.
let c6_up = v(v9_up) - v(xup.vrefi)
let c6_down = v(v9_down) - v(xdown.vrefi)
meas tran c6_up_start find c6_up at=$&start >> measures.txt
meas tran c6_up_end find c6_up at=$&end >> measures.txt
meas tran c6_down_start find c6_down at=$&start >> measures.txt
meas tran c6_down_end find c6_down at=$&end >> measures.txt
let slope_up = (c6_up_end - c6_up_start)/span
let slope_down = (c6_down_end - c6_down_start)/span
let settle_s = settle
echo "held_up_v = $&up_held"
echo "held_down_v = $&down_held"
echo "vhold_up_v = $&vhold_up"
echo "vhold_down_v = $&vhold_down"
echo "released_up_v = $&up_start"
echo "released_down_v = $&down_start"
echo "slope_up = $&slope_up"
echo "slope_down = $&slope_down"
echo "settle_s = $&settle_s"
echo "out_offset_v = $&out_offset"

* A2's input error, ai less vrefi_raw
let error_up = v(xup.xdut.ai) - v(xup.vrefi_raw)
let error_down = v(xdown.xdut.ai) - v(xdown.vrefi_raw)
meas tran a2_error_up avg error_up from=$&start to=$&end >> measures.txt
meas tran a2_error_down avg error_down from=$&start to=$&end >> measures.txt
let a2_error_mv = 1e3*(a2_error_up + a2_error_down)/2
echo "a2_error_mv = $&a2_error_mv"

* The driver's current at rest returns through the string tap. The transfers draw
* equal and opposite charges from the tap in the two instances.
meas tran tap_up_avg avg i(v.xup.vtap) from=$&start to=$&end >> measures.txt
meas tran tap_down_avg avg i(v.xdown.vtap) from=$&start to=$&end >> measures.txt
let driver_rest_na = -1e9*(tap_up_avg + tap_down_avg)/2
echo "driver_rest_na = $&driver_rest_na"

* clock supply in run
meas tran clock_current avg i(vddc_up) from=$&start to=$&end >> measures.txt
let clock_supply_ua = -clock_current*1e6
echo "clock_supply_ua = $&clock_supply_ua"

* Phases over three cycles from mid phase 1, so that the k-th p1 fall comes ahead of
* the k-th p2e rise and the k-th p2 fall ahead of the k-th p1e rise.
let first = start
let gaps = vector(6)
let leads = vector(6)
let cycle = 1
while cycle <= 3
  meas tran p1_fall when v(xup.xdut.p1)=$&half fall=$&cycle from=$&first >> measures.txt
  meas tran p1e_fall when v(xup.xdut.p1e)=$&half fall=$&cycle from=$&first >> measures.txt
  meas tran p2e_rise when v(xup.xdut.p2e)=$&half rise=$&cycle from=$&first >> measures.txt
  meas tran p2_fall when v(xup.xdut.p2)=$&half fall=$&cycle from=$&first >> measures.txt
  meas tran p2e_fall when v(xup.xdut.p2e)=$&half fall=$&cycle from=$&first >> measures.txt
  meas tran p1e_rise when v(xup.xdut.p1e)=$&half rise=$&cycle from=$&first >> measures.txt
  let gaps[2*cycle - 2] = p2e_rise - p1_fall
  let gaps[2*cycle - 1] = p1e_rise - p2_fall
  let leads[2*cycle - 2] = p1_fall - p1e_fall
  let leads[2*cycle - 1] = p2_fall - p2e_fall
  let cycle = cycle + 1
end
let nonoverlap_ns = vecmin(gaps)*1e9
let edge_ns = vecmin(leads)*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "edge_ns = $&edge_ns"

.endc
.end
