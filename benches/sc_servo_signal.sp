* sc_servo v9's 16 kHz component with a 1 mV sine on out

.param release = {4.75*period}
.param settle = {5*period}
.param periods = 125
.param amplitude = 1m
.param frequency = 16k
.csparam period = {period}
.csparam release = {release}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam half = {vdd/2}

* sc_servo in the block: references through the plan's impedances, PTAT bias, out
* held at an offset from vcm with a sine on top, and R3 from v9 to the summing node
.subckt servo_bench v9 sum clk rst vdd vddc offset=0 signal=0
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
bout out 0 v = min(v(vcm) + offset + signal*sin(2*pi*frequency*time), v(vdd))
xr3 v9 sum 0 r3
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
xdut out vcm vrefi_raw vrefi vhold v9 clk rst ibias vdd vddc 0 sc_servo
.ends servo_bench

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* Both instances sit at the offset that the run deck measured, so that v9 does not
* ramp, and are released from hold as in the run deck. Only one carries the sine, and
* their difference leaves its response without the release and the settling.
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
xsignal v9_signal sum clk rst vdd vddc servo_bench offset={out_offset_level} signal={amplitude}
xquiet v9_quiet sum clk rst vdd vddc servo_bench offset={out_offset_level}

* v9's component is 3.8 uV on 0.18 V. reltol 1e-4 read it within 0.2 % of 1e-5 at
* tt on the schematic, in half the time.
.options method=gear reltol=1e-4

.control
* meas prints name = value lines of its own, so they go to measures.txt and only
* the echoed figures reach legar.
let span = periods*period
let start = release + settle
let end = start + span
let stop = end + period/4
tran 50n $&stop

* Fourier coefficient at 16 kHz of the difference over four signal periods, with
* time 0 as the phase of the sine
let omega = 2*pi*frequency
let difference = v(v9_signal) - v(v9_quiet)
let in_phase = difference*cos(omega*time)
let quadrature = difference*sin(omega*time)
meas tran in_phase_sum integ in_phase from=$&start to=$&end >> measures.txt
meas tran quadrature_sum integ quadrature from=$&start to=$&end >> measures.txt
let signal_re_v = 2*in_phase_sum/span
let signal_im_v = -2*quadrature_sum/span
echo "signal_re_v = $&signal_re_v"
echo "signal_im_v = $&signal_im_v"
echo "signal_amplitude_v = $&amplitude"
echo "signal_frequency_hz = $&frequency"
echo "signal_span_s = $&span"

* changes of the anti-windup comparator's output over the whole record
let state = v(xsignal.xdut.above) gt half
let points = length(state)
let last = points - 1
let before = points - 2
let changes = abs(state[1,$&last] - state[0,$&before])
let above_flips = mean(changes)*last
echo "above_flips = $&above_flips"
.endc
.end
