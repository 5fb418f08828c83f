* per-width current and gm/ID of nfet_01v8 and pfet_01v8 against finger width at tt, 27 C
* Run from the repository root: OMP_NUM_THREADS=1 ngspice -b gmid/width.sp
* L = 1 um and |VDS| = 0.9 V, at |VGS| = 0.7 and 1.0 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.9
vdp dp 0 -0.9
xn2 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xn4 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xn10 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
xn20 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1
xn40 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1
xp2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1
xp4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=4 l=1
xp10 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1
xp20 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=20 l=1
xp40 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=40 l=1

.control
foreach vgs 0.7 1.0
  alter vgn dc = $vgs
  alter vgp dc = -$vgs
  op
  foreach w 2 4 10 20 40
    let idn = abs(@m.xn{$w}.msky130_fd_pr__nfet_01v8[id])
    let idp = abs(@m.xp{$w}.msky130_fd_pr__pfet_01v8[id])
    let nfet_id_w = idn/$w
    let nfet_gm_id = @m.xn{$w}.msky130_fd_pr__nfet_01v8[gm]/idn
    let pfet_id_w = idp/$w
    let pfet_gm_id = @m.xp{$w}.msky130_fd_pr__pfet_01v8[gm]/idp
    echo "vgs $vgs w $w: nfet id_w $&nfet_id_w gm_id $&nfet_gm_id pfet id_w $&pfet_id_w gm_id $&pfet_gm_id"
  end
end
.endc
.end
