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

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 5n 5n {period/2 - 5n} {period})
bsum sum 0 v = 0.2*(temper+273.15)/300.15

* Both instances sit at the offset that the run deck measured, so that v9 does not
* ramp, and are released from hold as in the run deck. Only one carries the sine, and
* their difference leaves its response without the release and the settling.
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
xsignal v9_signal sum clk rst vdd vddc servo_bench offset={out_offset_level} signal={amplitude} frequency={frequency}
xquiet v9_quiet sum clk rst vdd vddc servo_bench offset={out_offset_level}

* v9's component is 3.8 uV on 0.18 V. reltol 1e-4 read it within 0.2 % of 1e-5 at
* tt on the schematic, in half the time.
.options method=gear reltol=1e-4

.control
* meas output goes to measures.txt, so that legar reads only the echoed figures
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
