* nq_lpf transient probe: 400 mVpp differential at 1 MHz at the 10 MHz setting
.param vcset=1.2

vsupply vdd 0 {vdd}
vvc vc 0 {vcset}
vinp inp 0 dc {vcset} sin({vcset} 0.1 1meg)
vinn inn 0 dc {vcset} sin({vcset} -0.1 1meg)
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

* Tight tolerances, because the harmonics sit 50 dB below the tone.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
tran 1n 8u 0 1n
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
linearize vd vcm
fourier 1meg vd
fourier 2meg vcm
.endc
