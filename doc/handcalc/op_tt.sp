* tia_amp operating point at tt for the hand calculation in the design note
* Run from the project root after make build: ngspice -b doc/handcalc/op_tt.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/tia_amp.spice
.param vdd=1.8
.temp 27
.option num_threads=1
* supply and PTAT bias
* The PTAT core gives 0.58 of its nominal current at slow_cold (-40 C) and 1.63 at
* fast_hot (85 C). Each locked corner has its own temperature, so the factor is the
* parabola through those three points.
.param ibias_nom = 1u
vdd vdd 0 {vdd}
bibias vdd ibias i = {ibias_nom}*(0.58*(temper-27)*(temper-85)/(67*125) - (temper+40)*(temper-85)/(67*58) + 1.63*(temper+40)*(temper-27)/(125*58))

* references, PTAT as in the block
bvrefi vrefi 0 v = 0.2*(temper+273.15)/300.15
bvcm vcm 0 v = 0.6*(temper+273.15)/300.15

* open loop at DC bias
* A slow ideal servo holds out at vcm through inn. Its filter has no effect above a
* nanohertz, so the AC and noise runs see the open-loop amplifier.
einp inp 0 vrefi 0 1
vac inp_ac inp dc 0 ac 1
eservo error 0 out vcm 1
rservo error filtered 1g
cservo filtered 0 1
einn inn 0 vol = 'v(vrefi) + v(filtered)'
cload out 0 10p

xdut inp_ac inn out ibias vdd 0 tia_amp

.control
op
print @m.xdut.xm1a_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm1a_0.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm1a_0.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xm2a_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm2a_0.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm2a_0.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gds]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds]
print @m.xdut.xm6_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm6_0.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm6_0.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xm7_0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm7_0.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm7_0.msky130_fd_pr__nfet_01v8[gds]
.endc
.end
