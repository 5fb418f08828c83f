* sc_servo anti-windup with v9 at A2's ceiling

.param periods = 100
.param overdrive = 5m
.csparam period = {period}
.csparam periods = {periods}
.csparam half = {vdd/2}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* out 0.5 V above vcm in run from the start. Only ci is set. The operating point
* then finds v9 with A2 overdriven by 5 mV, which is its ceiling, and C6 charged to
* match. Setting v9 as well leaves A2's own nodes balanced at t = 0, and ai falls
* 150 mV before A2 catches up.
xwindup v9 sum clk 0 vdd vddc servo_bench offset=0.5
.ic v(xwindup.xdut.ci) = {vrefi_level - overdrive}

* The same start with rst rising after five periods, as in the entry deck, so that the
* cell's nets are read through an entry from the ceiling at this deck's reltol. At
* 1e-3 the entry read g1_1 about 60 mV lower than at 1e-4 and 1e-5.
vrst_entry rst_entry 0 pwl(0 0 {5*period} 0 {5*period + 10n} {vdd})
xentry v9_entry sum clk rst_entry vdd vddc servo_bench offset=0.5
.ic v(xentry.xdut.ci) = {vrefi_level - overdrive}

* reltol 1e-3 reads the lowest level 8 mV less negative than 1e-4 at tt, and on the
* layout that level comes within 25 mV of its limit.
.options method=gear reltol=1e-4

.control
* meas output goes to measures.txt, so that legar reads only the echoed figures
let span = periods*period
let stop = span + period/4
tran 50n $&stop

* how far ai falls below vrefi
let below = v(xwindup.vrefi) - v(xwindup.xdut.ai)
meas tran windup_v max below from=0 to=$&span >> measures.txt
meas tran windup_start find v(v9) at=0 >> measures.txt
let windup_mv = windup_v*1e3
echo "windup_mv = $&windup_mv"
echo "windup_start_v = $&windup_start"

* Phase 2 is read on p2e itself in the middle of each clock-low half period, where it
* is high unless the anti-windup holds it off. Reading the comparators' output
* instead would miss a block that never reaches the clock generator.
let skipped = 0
let cycle = 0
while cycle < periods
  let sample = cycle*period + period/4
  meas tran phase2 find v(xwindup.xdut.p2e) at=$&sample >> measures.txt
  if phase2 < half
    let skipped = skipped + 1
  end
  let cycle = cycle + 1
end
let windup_blocked_us = skipped*period*1e6
echo "windup_blocked_periods = $&skipped"
echo "windup_blocked_us = $&windup_blocked_us"

* Lowest level of the cell's own nets. The count lets legar refuse a list that
* read fewer nets than the cell has, which would leave the start value of 1e3.
set nets = ( a b ci ai ap clkb rstb n1 n2 p1 p1e p2 p2e q1 q2 x1 x2 g1_0 g1_1 g2_0 g2_1 g2_2 pass pinned above gp_0 pbc tail_pin diode_pin first_pin second_pin starved_pin tail_up diode_up first_up second_up starved_up drive )
let lowest_v = 1e3
let entry_lowest_v = 1e3
let nets_read = 0
foreach net $nets
  meas tran net_low min v(xwindup.xdut.$net) from=0 to=$&span >> measures.txt
  meas tran entry_low min v(xentry.xdut.$net) from=0 to=$&span >> measures.txt
  echo "lowest of $net: $&net_low V, through the entry $&entry_low V"
  if net_low < lowest_v
    let lowest_v = net_low
  end
  if entry_low < entry_lowest_v
    let entry_lowest_v = entry_low
  end
  let nets_read = nets_read + 1
end
echo "windup_lowest_v = $&lowest_v"
echo "windup_entry_lowest_v = $&entry_lowest_v"
echo "windup_nets_read = $&nets_read"
.endc
.end
