* servo_amp as A2 in the integrator

* servo_amp with PTAT bias
.subckt biased inp inn out vdd
* Every amplifier below gets its own bias source, so each is a copy of this wrapper.
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
xdut inp inn out ibias vdd 0 servo_amp
.ends biased

* supplies and references
vdd vdd 0 {vdd}
* The amplifier at rest has a supply of its own, which the supply figure reads.
vdd_rest vdd_rest 0 {vdd}
bvrefi vrefi 0 v = 0.2*(temper+273.15)/300.15
bvcm vcm 0 v = 0.6*(temper+273.15)/300.15

* v9, 0 and 20 uA
ir3_copy 0 r3_ratio 1u
xr3_copy r3_ratio 0 0 r3
* The copy of R3 carries 1 uA, so v(r3_ratio) is R3/R4 with R4 trimmed to 1 MOhm.
* R4 feeds (vcm - vrefi)/R4 into in, so v9 = vrefi + R3*(Iph - (vcm - vrefi)/R4).
bv9_rest v9_rest 0 v = v(vrefi) - (v(vcm) - v(vrefi))*v(r3_ratio)
bv9_full v9_full 0 v = v(vrefi) + (20e-6*1e6 - (v(vcm) - v(vrefi)))*v(r3_ratio)

* open loop
vac_rest open_rest_inp vrefi dc 0 ac 1
* A slow ideal servo of gain 100 holds each output within a millivolt of its v9
* through inn. The tanh keeps inn within 0.5 V of vrefi while the operating point is
* searched, because a larger swing makes the kit's Rz model overflow.
eservo_rest open_rest_error 0 open_rest_out v9_rest 100
rservo_rest open_rest_error open_rest_filtered 1g
cservo_rest open_rest_filtered 0 1
einn_rest open_rest_inn 0 vol = 'v(vrefi) + 0.5*tanh(2*v(open_rest_filtered))'
* R3 and v9 load
xr3_open_rest open_rest_out vrefi 0 r3
cv9_open_rest open_rest_out 0 2.2p
xopen_rest open_rest_inp open_rest_inn open_rest_out vdd_rest biased

vac_full open_full_inp vrefi dc 0 ac 1
eservo_full open_full_error 0 open_full_out v9_full 100
rservo_full open_full_error open_full_filtered 1g
cservo_full open_full_filtered 0 1
einn_full open_full_inn 0 vol = 'v(vrefi) + 0.5*tanh(2*v(open_full_filtered))'
xr3_open_full open_full_out vrefi 0 r3
cv9_open_full open_full_out 0 2.2p
xopen_full open_full_inp open_full_inn open_full_out vdd biased

* v9 held at 0.13 V, below vrefi, so the sink carries R3's current
vv9_low v9_low 0 0.13
vac_low open_low_inp vrefi dc 0 ac 1
eservo_low open_low_error 0 open_low_out v9_low 100
rservo_low open_low_error open_low_filtered 1g
cservo_low open_low_filtered 0 1
einn_low open_low_inn 0 vol = 'v(vrefi) + 0.5*tanh(2*v(open_low_filtered))'
xr3_open_low open_low_out vrefi 0 r3
cv9_open_low open_low_out 0 2.2p
xopen_low open_low_inp open_low_inn open_low_out vdd biased

* integrator loop
eservo_loop_rest loop_rest_error 0 loop_rest_v9 v9_rest 100
rservo_loop_rest loop_rest_error loop_rest_filtered 1g
cservo_loop_rest loop_rest_filtered 0 1
edrive_rest loop_rest_drive 0 vol = 'v(vrefi) + 0.5*tanh(2*v(loop_rest_filtered))'
* The integrator has no DC operating point of its own, so the servo reaches inn
* through 1 TOhm, which is open above a few millihertz.
rdrive_rest loop_rest_drive loop_rest_inn 1t noisy=0
c6_rest loop_rest_v9 loop_rest_inn 46p
cinn_rest loop_rest_inn 0 0.1p
xr3_loop_rest loop_rest_v9 vrefi 0 r3
cv9_loop_rest loop_rest_v9 0 2.2p
vprobe_rest loop_rest_v9 loop_rest_amp 0 ac 0
iprobe_rest 0 loop_rest_v9 0 ac 0
xloop_rest vrefi loop_rest_inn loop_rest_amp vdd biased

eservo_loop_full loop_full_error 0 loop_full_v9 v9_full 100
rservo_loop_full loop_full_error loop_full_filtered 1g
cservo_loop_full loop_full_filtered 0 1
edrive_full loop_full_drive 0 vol = 'v(vrefi) + 0.5*tanh(2*v(loop_full_filtered))'
rdrive_full loop_full_drive loop_full_inn 1t noisy=0
c6_full loop_full_v9 loop_full_inn 46p
cinn_full loop_full_inn 0 0.1p
xr3_loop_full loop_full_v9 vrefi 0 r3
cv9_full loop_full_v9 0 2.2p
vprobe_full loop_full_v9 loop_full_amp 0 ac 0
iprobe_full 0 loop_full_v9 0 ac 0
xloop_full vrefi loop_full_inn loop_full_amp vdd biased

* source current at the ceiling
* inn sits 0.3 V below inp, as when the integrator winds up against the ceiling, so
* the output device is fully on.
vsource_inn source_inn vrefi -0.3
vceiling source_out 0 {vdd - 0.15}
xsource vrefi source_inn source_out vdd biased

* sink current at 0.14 V
* inn sits 0.3 V above inp, so the output device is off and the sink carries all.
vsink_inn sink_inn vrefi 0.3
vsink_low sink_low_out 0 0.14
* saturated line, both points well in saturation
vsink_below sink_below_out 0 {vdd/2 - 0.3}
vsink_mid sink_mid_out 0 {vdd/2}
xsink_low vrefi sink_inn sink_low_out vdd biased
xsink_below vrefi sink_inn sink_below_out vdd biased
xsink_mid vrefi sink_inn sink_mid_out vdd biased

.control
op
let r3_kohm = v(r3_ratio)*1e3
let v9_rest_v = v(v9_rest)
let v9_full_v = v(v9_full)
echo "r3_kohm = $&r3_kohm"
echo "v9_rest_v = $&v9_rest_v"
echo "v9_full_v = $&v9_full_v"

* every servo on its v9
let errors = vector(5)
let errors[0] = v(open_rest_out) - v(v9_rest)
let errors[1] = v(open_full_out) - v(v9_full)
let errors[2] = v(loop_rest_v9) - v(v9_rest)
let errors[3] = v(loop_full_v9) - v(v9_full)
let errors[4] = v(open_low_out) - v(v9_low)
let v9_error_mv = 1e3*vecmax(abs(errors))
if v9_error_mv > 1
  echo "Error: an output is $&v9_error_mv mV from its v9"
  quit 1
end

* supply, source and sink
let supply_ua = -i(vdd_rest)*1e6
let source_ua = i(vceiling)*1e6
let sink_ua = -i(vsink_low)*1e6
let sink_mid_ua = -i(vsink_mid)*1e6
let sink_slope = (i(vsink_below) - i(vsink_mid))*1e6/0.3
let sink_line_ua = sink_mid_ua - sink_slope*(v(sink_mid_out) - 0.14)
let sink_drop_pct = 100*(1 - sink_ua/sink_mid_ua)
let sink_shortfall_pct = 100*(1 - sink_ua/sink_line_ua)
echo "supply_ua = $&supply_ua"
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "sink_mid_ua = $&sink_mid_ua"
echo "sink_drop_pct = $&sink_drop_pct"
echo "sink_shortfall_pct = $&sink_shortfall_pct"
* R3's current into v9 where v9 is held at 0.13 V
let sink_low_ua = (v(vrefi) - 0.13)/v(r3_ratio)
echo "sink_low_ua = $&sink_low_ua"

* A2's input error from no light to 20 uA, which reaches out one to one
let input_shift_mv = 1e3*abs((v(open_full_inp) - v(open_full_inn)) - (v(open_rest_inp) - v(open_rest_inn)))
echo "input_shift_mv = $&input_shift_mv"

* open-loop gain, voltage injection
alter @vprobe_rest[acmag] = 1
alter @vprobe_full[acmag] = 1
ac dec 40 0.1 1e9
let gain_rest = db(v(open_rest_out))
let gain_full = db(v(open_full_out))
meas ac gain_rest_db find gain_rest at=0.1
meas ac gain_full_db find gain_full at=0.1
let worst = vector(2)
let worst[0] = gain_rest_db
let worst[1] = gain_full_db
let gain_db = vecmin(worst)
echo "gain_db = $&gain_db"
let gain_low = db(v(open_low_out))
meas ac gain_low_db find gain_low at=0.1

let tv_rest = -v(loop_rest_amp)/v(loop_rest_v9)
let tv_full = -v(loop_full_amp)/v(loop_full_v9)
set injected = $curplot

* current injection, Middlebrook
alter @vprobe_rest[acmag] = 0
alter @vprobe_full[acmag] = 0
alter @iprobe_rest[acmag] = 1
alter @iprobe_full[acmag] = 1
ac dec 40 0.1 1e9
let ti_rest = i(vprobe_rest)/(1 - i(vprobe_rest))
let ti_full = i(vprobe_full)/(1 - i(vprobe_full))
let loop_rest = ({$injected}.tv_rest*ti_rest - 1)/({$injected}.tv_rest + ti_rest + 2)
let loop_full = ({$injected}.tv_full*ti_full - 1)/({$injected}.tv_full + ti_full + 2)
let loop_rest_db = db(loop_rest)
let loop_full_db = db(loop_full)
let loop_rest_phase = 180*cph(loop_rest)/pi
let loop_full_phase = 180*cph(loop_full)/pi
meas ac crossover_rest when loop_rest_db=0
meas ac crossover_full when loop_full_db=0
meas ac phase_rest find loop_rest_phase when loop_rest_db=0
meas ac phase_full find loop_full_phase when loop_full_db=0
let ugbw_rest_mhz = crossover_rest/1e6
let ugbw_full_mhz = crossover_full/1e6
let phase_margin_rest_deg = 180 + phase_rest
let phase_margin_full_deg = 180 + phase_full
echo "ugbw_rest_mhz = $&ugbw_rest_mhz"
echo "ugbw_full_mhz = $&ugbw_full_mhz"
echo "phase_margin_rest_deg = $&phase_margin_rest_deg"
echo "phase_margin_full_deg = $&phase_margin_full_deg"
let worst = vector(2)
let worst[0] = ugbw_rest_mhz
let worst[1] = ugbw_full_mhz
let ugbw_mhz = vecmin(worst)
let worst[0] = phase_margin_rest_deg
let worst[1] = phase_margin_full_deg
let phase_margin_deg = vecmin(worst)
echo "ugbw_mhz = $&ugbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* input noise at 16 kHz
noise v(open_rest_out) vac_rest lin 1 16e3 16e3
let noise_rest_nv = inoise_spectrum*1e9
echo "noise_rest_nv = $&noise_rest_nv"
set noise_rest = "$&noise_rest_nv"
noise v(open_full_out) vac_full lin 1 16e3 16e3
let noise_full_nv = inoise_spectrum*1e9
echo "noise_full_nv = $&noise_full_nv"
let worst = vector(2)
let worst[0] = $noise_rest
let worst[1] = noise_full_nv
let noise_nv = vecmax(worst)
echo "noise_nv = $&noise_nv"
.endc
.end
