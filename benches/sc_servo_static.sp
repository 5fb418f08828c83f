* sc_servo capacitors, switch settling and A2's ceiling

.param vhold_step = 0.1
.param out_step = 0.05
.param out_start = -0.06
.param out_edge = {2*period}
.csparam period = {period}
.csparam vhold_step = {vhold_step}
.csparam out_step = {out_step}
.csparam out_edge = {out_edge}

* each instance with its own PTAT bias
.subckt biased out vcm vrefi_raw vrefi vhold v9 clk rst vdd vddc
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
xdut out vcm vrefi_raw vrefi vhold v9 clk rst ibias vdd vddc 0 sc_servo
.ends biased

* supplies and ideal PTAT references
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vhigh high 0 {vdd}
bvrefi vrefi 0 v = 0.2*(temper+273.15)/300.15
bvcm vcm 0 v = 0.6*(temper+273.15)/300.15
bvhold vhold 0 v = 0.184*(temper+273.15)/300.15

* R3 from a copy at 1 uA
ir3_copy 0 r3_ratio 1u
xr3_copy r3_ratio 0 0 r3

* Charges are read on meter capacitors that carry each source's current. Their
* voltages are integrated with the same formula as the cell's own nodes, which keeps
* the charge exact where a sum of the source's currents would not be. The meters have
* no DC path, so .ic holds them at 0 V for the operating point.

* C6 in hold. A2 follows vhold up by vhold_step, and C6's current returns to
* vrefi_raw through the hold switch.
vraw_c6 vrefi raw_c6 0
fmeter_c6 0 charge_c6 vraw_c6 1
cmeter_c6 charge_c6 0 1n
vstep_c6 hold_c6 vhold pwl(0 0 {period} 0 {2*period} {vhold_step})
xc6 vcm vcm raw_c6 vrefi hold_c6 v9_c6 0 high vdd vddc biased

* C5 with p1 held on after a release at half a period. out steps by out_step in
* 1 ps from 60 mV below vcm and ends 10 mV below it, so the comparator on out does
* not flip. Its nets couple to vrefi_raw in the layout, and a flip would add their
* charge.
vraw_c5 vrefi raw_c5 0
fmeter_c5 0 charge_c5 vraw_c5 1
cmeter_c5 charge_c5 0 1p
vstep_c5 out_c5 vcm pwl(0 {out_start} {out_edge} {out_start} {out_edge + 1p} {out_start + out_step})
vrst_c5 rst_c5 0 pwl(0 {vdd} {period/2} {vdd} {period/2 + 10n} 0)
xc5 out_c5 vcm raw_c5 vrefi vhold v9_c5 high rst_c5 vdd vddc biased

* A2's ceiling with R3 to vrefi. ci starts at 0.1 V, at least 55 mV below vrefi at
* every corner, so A2 is overdriven and v9 rests at the highest level A2 can hold.
xceiling vcm vcm vrefi vrefi vhold v9_ceiling high 0 vdd vddc biased
xr3_ceiling v9_ceiling vrefi 0 r3
.ic v(xceiling.xdut.ci) = 0.1

.options method=gear reltol=1e-4
.ic v(charge_c6) = 0 v(charge_c5) = 0

.control
* meas output goes to measures.txt, so that legar reads only the echoed figures
let stop = 4*period
tran 20n $&stop
let settled = 3.9*period

* The driver on vrefi_raw carries its rest current through the meters all along, so
* each meter's drift ahead of its step is read and taken off.
let quiet = period/4

* C6 from the charge through vrefi_raw
meas tran v9_before find v(v9_c6) at=$&period >> measures.txt
meas tran v9_after find v(v9_c6) at=$&settled >> measures.txt
let c6_quiet = period - quiet
meas tran c6_early find v(charge_c6) at=$&c6_quiet >> measures.txt
meas tran c6_start find v(charge_c6) at=$&period >> measures.txt
meas tran c6_end find v(charge_c6) at=$&settled >> measures.txt
let c6_drift = (c6_start - c6_early)/quiet
let c6_charge = (c6_end - c6_start - c6_drift*(settled - period))*1n
let c6_step_v = v9_after - v9_before
echo "c6_charge = $&c6_charge"
echo "c6_step_v = $&c6_step_v"

* C5 and its switches' settling
let before = out_edge - 10n
let after = out_edge + period/2
let c5_quiet = before - quiet
meas tran c5_early find v(charge_c5) at=$&c5_quiet >> measures.txt
meas tran c5_start find v(charge_c5) at=$&before >> measures.txt
let c5_drift = (c5_start - c5_early)/quiet
let c5_meter = v(charge_c5) - c5_drift*(time - before)
meas tran c5_end find c5_meter at=$&after >> measures.txt
let c5_charge = (c5_end - c5_start)*1p
echo "c5_charge = $&c5_charge"
echo "c5_step_v = $&out_step"

* The switches' RC is read from the charge going from 50 to 90 % of its step, which
* takes RC ln 5. Wiring from out to vrefi_raw passes a spike of current at the edge
* that would stand for the peak of an RC, so the peak is not used.
let half = c5_start + 0.5*(c5_end - c5_start)
let most = c5_start + 0.9*(c5_end - c5_start)
meas tran c5_half when c5_meter=$&half cross=1 from=$&out_edge >> measures.txt
meas tran c5_most when c5_meter=$&most cross=1 from=$&out_edge >> measures.txt
let c5_rise_s = c5_most - c5_half
echo "c5_rise_s = $&c5_rise_s"

* ceiling and levels
meas tran ceiling_v find v(v9_ceiling) at=$&settled >> measures.txt
meas tran ceiling_ai find v(xceiling.xdut.ai) at=$&settled >> measures.txt
meas tran vrefi_v find v(vrefi) at=$&settled >> measures.txt
meas tran vhold_v find v(vhold) at=$&settled >> measures.txt
meas tran r3_volts find v(r3_ratio) at=$&settled >> measures.txt
let r3_kohm = r3_volts*1e3
echo "ceiling_v = $&ceiling_v"
echo "ceiling_ai_v = $&ceiling_ai"
echo "vrefi_v = $&vrefi_v"
echo "vhold_v = $&vhold_v"
echo "r3_kohm = $&r3_kohm"
.endc
.end
