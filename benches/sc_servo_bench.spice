* sc_servo in the block, for the sc_servo bench's decks
* References come through the plan's impedances, with the PTAT bias. out is held at
* an offset from vcm, with a sine of amplitude signal on top, and R3 runs from v9 to
* the summing node.
.subckt servo_bench v9 sum clk rst vdd vddc offset=0 signal=0 frequency=16k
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
