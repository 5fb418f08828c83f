* tia_amp open loop

* supply and PTAT bias
vdd vdd 0 {vdd}
* The PTAT core gives 0.58 of its nominal current at slow_cold (-40 C) and 1.63
* at fast_hot (85 C). Each locked corner has its own temperature, so the factor is
* the parabola through those three points. ibias_nom is set in the params.spice
* that legar build writes.
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))

* PTAT references
bvrefi vrefi 0 v = 0.2*(temper+273.15)/300.15
bvcm vcm 0 v = 0.6*(temper+273.15)/300.15

* open loop at DC bias
einp inp 0 vrefi 0 1
vac inp_ac inp dc 0 ac 1
* A slow ideal servo holds out at vcm through inn. Its filter has no effect above a
* nanohertz, so the AC and noise runs see the open-loop amplifier.
eservo error 0 out vcm 1
rservo error filtered 1g
cservo filtered 0 1
einn inn 0 vol = 'v(vrefi) + v(filtered)'
cload out 0 10p

xdut inp_ac inn out ibias vdd 0 tia_amp

.control
op
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"

ac dec 40 1 1e9
let gain = db(v(out))
let phase = 180*cph(v(out))/pi
meas ac gain_db find gain at=1
meas ac unity when gain=0
meas ac phase_unity find phase when gain=0
let ugbw_mhz = unity/1e6
let phase_margin_deg = 180 + phase_unity
echo "ugbw_mhz = $&ugbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* gain-bandwidth at 16 kHz
meas ac gain_16k_db find gain at=16e3
let gbw_16k_mhz = 10^(gain_16k_db/20)*16e3/1e6
echo "gbw_16k_mhz = $&gbw_16k_mhz"

noise v(out) vac lin 1 16e3 16e3
setplot noise1
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
