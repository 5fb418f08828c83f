* sky130_fd_pr__res_xhigh_po with a linear body, for ngspice
* Loaded ahead of the kit's models, so ngspice keeps this definition and ignores the
* kit's. The kit writes the body as a voltage-dependent expression, for which ngspice
* applies neither tc1 and tc2 nor thermal noise. Here the body is a plain resistor
* with the kit's sheet, width and length offsets, heads, tc1, tc2 and mismatch terms.
* The kit's voltage and substrate coefficients are left out.
*
* ngspice turns .param lines inside a subcircuit into formal parameters, and with the
* kit's later definition of the same name that goes wrong ("7 formal but 3 actual"),
* so every value is written out in the element lines. Both heads sit in one resistor
* on the r0 side, so that they share one mismatch draw as the kit's rhead does.

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 w=1 l=1
rheads r0 t1 standin_head r = {2*188.2/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)+1.41)
+ *sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
rbody t1 r1 standin_body r = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))
+ *(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {w-0.056+2*sw_polycd} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {w-0.056+2*sw_polycd} l = {l+2.08} m = 0.5

.model standin_body r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model standin_head r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
