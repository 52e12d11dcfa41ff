* drain current noise of one nfet_g5v0d10v5 at a fixed gate and drain voltage
.param vgs=1.2 vds=0.17 width=1.26 length=12

* vmeas carries the whole drain current noise, because vd holds the drain
* at ac ground, and hsense turns it into a voltage of 1 V per A.
vg g 0 dc {vgs} ac 1
vd d 0 {vds}
vmeas d dm 0
hsense sense 0 vmeas 1
xm dm g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={length} W={width} nf=1

.control
op
let gds = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
let vdsat = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vth = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "gds_s = $&gds"
echo "gm_s = $&gm"
echo "id_a = $&id"
echo "vdsat_v = $&vdsat"
echo "vth_v = $&vth"

* Power densities at 10 MHz, the second point: the channel's thermal part
* alone, its flicker part, and the device's whole noise. sqrnoise keeps
* them squared, so that a negative density reads as one and not as nan.
set sqrnoise
noise v(sense) vg dec 1 1meg 10meg 1
setplot noise1
let channel = onoise.m.xm.msky130_fd_pr__nfet_g5v0d10v5.id[1]
let flicker = onoise.m.xm.msky130_fd_pr__nfet_g5v0d10v5.1overf[1]
let whole = onoise_spectrum[1]
echo "channel_a2_hz = $&channel"
echo "flicker_a2_hz = $&flicker"
echo "whole_a2_hz = $&whole"
.endc
