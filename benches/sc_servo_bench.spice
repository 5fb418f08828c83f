* sc_servo in the block, for the sc_servo bench's decks
* References come through the plan's impedances, with the PTAT bias. out is held at
* an offset from vcm, with a sine of amplitude signal on top, and R3 runs from v9 to
* the summing node.
.subckt servo_bench v9 sum clk rst vdd vddc offset=0 signal=0 frequency=16k

* The string taps and the filters are res_xhigh_po into MIM in the block, so they are
* drawn here as the kit's devices, sized for the plan's values at tt, and move with the
* corner: at slow_cold the vrefi filter is 13.7 MOhm into 22 pF, not 10 MOhm into 20 pF.
* 67 kOhm, 300 kOhm and 10 MOhm at 1469.8 Ohm/um and 49 Ohm of heads, 10 and 20 pF
braw raw_source 0 v = 0.2*(temper+273.15)/300.15
vtap raw_source tap 0
xraw tap vrefi_raw 0 sky130_fd_pr__res_xhigh_po_1p41 l=45.55
xcraw vrefi_raw 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xfilter vrefi_raw vrefi 0 sky130_fd_pr__res_xhigh_po_1p41 l=6803.5
xcfilter vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
bcm cm_source 0 v = 0.6*(temper+273.15)/300.15
xcm cm_source vcm 0 sky130_fd_pr__res_xhigh_po_1p41 l=204.1
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
bhold hold_source 0 v = 0.184*(temper+273.15)/300.15
xhold hold_source vhold 0 sky130_fd_pr__res_xhigh_po_1p41 l=6803.5
xchold vhold 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* out stays below vdd, as A1's output does. Without the clamp the operating point
* can settle with out above vdd, s1ap on from its source side, and vcm pulled up
* through C5's switches in a loop of unity gain.
bout out 0 v = min(v(vcm) + offset + signal*sin(2*pi*frequency*time), v(vdd))
xr3 v9 sum 0 r3
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))
xdut out vcm vrefi_raw vrefi vhold v9 clk rst ibias vdd vddc 0 sc_servo
.ends servo_bench
