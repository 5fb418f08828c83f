* tia_amp as A1 in the TIA

* supply, bias and references
vdd vdd 0 {vdd}
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
bvrefi vrefi 0 v = 0.2*(temper+273.15)/300.15
bvcm vcm 0 v = 0.6*(temper+273.15)/300.15

* photodiode with no light
cdiode inn 0 25p
iph inn 0 dc 0 ac 0

* trimmed feedback and load
r4 out inn 1meg
cf out inn 2.5p
cload out 0 10p

* R3 to a fixed v9
xr3 inn r3s 0 r3
vr3 r3s v9 0
vv9 v9 0 0.184

* loop-gain probe
vprobe out amp 0 ac 0
iprobe 0 out 0 ac 0

xdut vrefi inn amp ibias vdd 0 tia_amp

.control
* v9 for out at vcm
op
let r3 = (v(inn) - v(v9))/i(vr3)
set r3_ohm = $&r3
* The first guess can clip out, so v9 is set from vrefi first and then once more
* from inn, which takes out A1's offset.
let v9_set = v(vrefi) - $r3_ohm*(v(vcm) - v(vrefi))/1e6
alter vv9 dc = v9_set
op
let v9_set = v(inn) - $r3_ohm*(v(vcm) - v(inn))/1e6
alter vv9 dc = v9_set
op
let r3 = (v(inn) - v(v9))/i(vr3)
let out_error_mv = (v(out) - v(vcm))*1e3
let r3_kohm = r3/1e3
let v9_v = v(v9)
echo "r3_kohm = $&r3_kohm"
echo "v9_v = $&v9_v"
echo "out_error_mv = $&out_error_mv"
if abs(out_error_mv) > 1
  echo "Error: out is not at vcm with no light"
  quit 1
end

* Middlebrook loop gain
alter @vprobe[acmag] = 1
ac dec 40 100 100e6
let tv = -v(amp)/v(out)
set injected = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100e6
let ti = i(vprobe)/(1 - i(vprobe))
let loop = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac crossover when loop_db=0
meas ac phase_crossover find loop_phase when loop_db=0
let crossover_khz = crossover/1e3
let phase_margin_deg = 180 + phase_crossover
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* transimpedance at 16 kHz
alter @iprobe[acmag] = 0
alter @iph[acmag] = 1
ac lin 1 16e3 16e3
let z_mohm = mag(v(out))/1e6
echo "z_mohm = $&z_mohm"

* A1's DC gain, loop closed
* The probe's voltage injection would not do: the loop then holds out still, so A1
* drives its load through the probe and the load draws no signal current.
ac lin 1 0.1 0.1
let gain_db = db(v(out)/v(inn))
echo "gain_db = $&gain_db"

* input noise at 16 kHz
noise v(out) iph lin 1 16e3 16e3
let input_noise_pa = inoise_spectrum*1e12
echo "input_noise_pa = $&input_noise_pa"
.endc
.end
