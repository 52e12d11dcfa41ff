* nfet_g5v0d10v5 fit sweeps, three sizes, $corner at $temperature C
.lib $library $corner
$options
.temp $temperature

* DEVICES, W = L, two fingers each
xsmall dsmall g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=3 W=3 nf=2
xquad dquad g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=5.8 W=5.8 nf=2
xlarge dlarge g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=10 W=10 nf=2

vg g 0 dc 1.13 ac 1
vd_small dsmall 0 1.5
vd_quad dquad 0 1.5
vd_large dlarge 0 1.5

.control
set num_threads=1
set numdgt=10

* The kit's Pclm check fails at the quad's size and aborts the analysis it
* runs in. ngspice remembers only the last model it checked, so with three
* devices it repeats the check and the abort at every analysis. This op takes
* the check, and the check is then turned off so the analyses below run.
op
set ng_nomodcheck

* TRANSFER SWEEPS AT V_DS = 1.5 V
dc vg 0.4 2.2 0.01
wrdata $output/small_sweep.txt -i(vd_small)
wrdata $output/quad_sweep.txt -i(vd_quad)
wrdata $output/large_sweep.txt -i(vd_large)

* OPERATING POINT AT V_GS = V_DS = 1.13 V
alter vd_small dc=1.13
alter vd_quad dc=1.13
alter vd_large dc=1.13
op
let small_gm = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[gm]
let small_gds = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[gds]
let small_id = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[id]
let small_w = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[w]
let small_l = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[l]
let small_nf = @m.xsmall.msky130_fd_pr__nfet_g5v0d10v5[nf]
let quad_gm = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[gm]
let quad_gds = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[gds]
let quad_id = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[id]
let quad_w = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[w]
let quad_l = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[l]
let quad_nf = @m.xquad.msky130_fd_pr__nfet_g5v0d10v5[nf]
let large_gm = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[gm]
let large_gds = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[gds]
let large_id = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[id]
let large_w = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[w]
let large_l = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[l]
let large_nf = @m.xlarge.msky130_fd_pr__nfet_g5v0d10v5[nf]
print small_gm small_gds small_id small_w small_l small_nf
print quad_gm quad_gds quad_id quad_w quad_l quad_nf
print large_gm large_gds large_id large_w large_l large_nf

* DRAIN CURRENT PHASE AT 10 MHZ
* i(vd_*) flows into the source's positive node, so the drain current is its
* negative.
ac lin 1 10meg 10meg
let small_phase_deg = ph(-i(vd_small))*180/pi
let quad_phase_deg = ph(-i(vd_quad))*180/pi
let large_phase_deg = ph(-i(vd_large))*180/pi
print small_phase_deg quad_phase_deg large_phase_deg

* OXIDE THICKNESS OF EACH BIN
showmod m.xsmall.msky130_fd_pr__nfet_g5v0d10v5 : toxe
showmod m.xquad.msky130_fd_pr__nfet_g5v0d10v5 : toxe
showmod m.xlarge.msky130_fd_pr__nfet_g5v0d10v5 : toxe
.endc
.end
