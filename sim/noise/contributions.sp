* contributions of every device of nq_lpf to its differential and common-mode output noise
.param vcset=1.2

* vid is the differential input, split about VC as in benches/noise.sp.
* ecm is the output common mode, noiseless, and its noise is referred to
* VC, which moves it with a gain near 1.
vsupply vdd 0 {vdd}
vvc vc 0 dc {vcset} ac 1
vinp inpdc 0 {vcset}
vinn inndc 0 {vcset}
vid dif 0 dc 0 ac 1
einp inp inpdc dif 0 0.5
einn inn inndc dif 0 -0.5
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf
ecm cm 0 vol='(v(outp) + v(outn))/2'

.control
op
let vod = v(outp) - v(outn)
let outp = v(outp)
let sense = v(xlpf.xcm.a)
let reference = v(xlpf.xcm.b)
echo "vod_v = $&vod"
echo "outp_v = $&outp"
echo "sense_drain_v = $&sense"
echo "reference_drain_v = $&reference"
noise v(outp,outn) vid dec 50 10k 10meg 1
setplot noise2
echo "DIFFERENTIAL"
print all
destroy all
noise v(cm) vvc dec 50 10k 10meg 1
setplot noise2
echo "COMMON MODE"
print all
.endc
