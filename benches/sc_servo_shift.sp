* sc_servo load on vrefi with out 1 V above vcm

.param length = 1m
.param release = {4.75*period}
.csparam length = {length}
.csparam release = {release}
.csparam period = {period}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* Released from hold in the middle of a phase 1, as in the run deck
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
xshift v9 sum clk rst vdd vddc servo_bench offset=1

* The shift is a slow level on the reference, which reltol 1e-3 gives within
* 0.05 mV of 1e-4 at tt, at half the time.
.options method=gear reltol=1e-3

.control
* meas output goes to measures.txt, so that legar reads only the echoed figures
let held = release - period/20
let end = release + length
let stop = end + period/4
tran 50n $&stop

meas tran vrefi_start find v(xshift.vrefi) at=$&held >> measures.txt
meas tran vrefi_high max v(xshift.vrefi) from=$&release to=$&end >> measures.txt
meas tran vrefi_low min v(xshift.vrefi) from=$&release to=$&end >> measures.txt
meas tran v9_end find v(v9) at=$&end >> measures.txt
echo "vrefi_start_v = $&vrefi_start"
echo "vrefi_high_v = $&vrefi_high"
echo "vrefi_low_v = $&vrefi_low"
echo "shift_v9_end_v = $&v9_end"

* Lowest level of the cell's own nets. The count lets legar refuse a list that
* read fewer nets than the cell has, which would leave the start value of 1e3.
set nets = ( a b ci ai ap clkb rstb n1 n2 p1 p1e p2 p2e q1 q2 x1 x2 g1_0 g1_1 g2_0 g2_1 g2_2 pass pinned above gp_0 pbc tail_pin diode_pin first_pin second_pin starved_pin tail_up diode_up first_up second_up starved_up drive )
let lowest_v = 1e3
let nets_read = 0
foreach net $nets
  meas tran net_low min v(xshift.xdut.$net) from=$&release to=$&end >> measures.txt
  echo "lowest of $net: $&net_low V"
  if net_low < lowest_v
    let lowest_v = net_low
  end
  let nets_read = nets_read + 1
end
echo "shift_lowest_v = $&lowest_v"
echo "shift_nets_read = $&nets_read"
.endc
.end
