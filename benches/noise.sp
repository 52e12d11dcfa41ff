* noise bench of nq_lpf: input noise by .noise, and a trnoise transient against it
.param vcset=1.2

* The one source vid is the differential input. einp and einn split it
* evenly about the DC level of each input, so v(inp) - v(inn) is exactly
* v(dif), and .noise refers the output noise to vid as the differential
* input noise. vinp and vinn carry the DC levels that the bisection sets.
vsupply vdd 0 {vdd}
vvc vc 0 {vcset}
vinp inpdc 0 dc {vcset}
vinn inndc 0 dc {vcset}
vid dif 0 dc 0 ac 1 trnoise(0 10n 0 0)
einp inp inpdc dif 0 0.5
einn inn inndc dif 0 -0.5
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

.include setting.inc

.control
set meta = noise_meta.txt
echo "found = $found" > $meta
echo "vc_v = $vcset" >> $meta
if $found eq 1
  set prefix = ""
  echo "vc_10mhz_v = $vcset"
else
  set prefix = fallback_
  echo "vc_fallback_v = $vcset"
end
alter vvc dc = $vcset
alter vinp dc = $vcset
alter vinn dc = $vcset

* NOISE FROM 10 KHZ TO 10 MHZ
* 50 points a decade put 10 kHz, 100 kHz, 1 MHz and 10 MHz at indices 0,
* 50, 100 and 150.
destroy all
noise v(outp,outn) vid dec 50 10k 10meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
let density = inoise_spectrum

* BAND INTEGRALS
* Both densities are integrated here by the trapezoid rule in ln f, which
* is exact for 1/f and within 2e-4 for a flat density at 50 points a
* decade. ngspice's own inoise_total is not used, because it read 0.5 %
* high on a flat input density behind a 10 MHz pole (tests/cases/noise).
let last = length(frequency) - 1
let step = ln(frequency[1,last]/frequency[0,last-1])
let sfin = density^2*frequency
let sfout = onoise_spectrum^2*frequency
let vn = 1e6*sqrt(mean((sfin[1,last] + sfin[0,last-1])*step)*last/2)
let vn_out = 1e6*sqrt(mean((sfout[1,last] + sfout[0,last-1])*step)*last/2)
let en_10k = 1e9*density[0]
let en_100k = 1e9*density[50]
let en_1m = 1e9*density[100]
let en_10m = 1e9*density[150]
echo "{$prefix}vn_uvrms = $&vn"
echo "{$prefix}vn_out_uvrms = $&vn_out"
echo "{$prefix}en_10khz_nv = $&en_10k"
echo "{$prefix}en_100khz_nv = $&en_100k"
echo "{$prefix}en_1mhz_nv = $&en_1m"
echo "{$prefix}en_10mhz_nv = $&en_10m"
echo "vn_uvrms = $&vn" >> $meta
echo "vn_out_uvrms = $&vn_out" >> $meta

* SOURCE MODEL
* The input density is taken as S(f) = white + k f^-alpha. Over the three
* decade-spaced densities at 10 kHz, 100 kHz and 1 MHz the differences
* shrink by 10^alpha a decade, which gives alpha, then k from the first
* two and the white floor from the third. A density flat within 1 % is
* white. Any other shape leaves fit = 0, which the post script refuses.
let s1 = density[0]^2
let s2 = density[50]^2
let s3 = density[100]^2
let d12 = s1 - s2
let d23 = s2 - s3
let fit = 1
let alpha = 0
let kflicker = 0
let white = s3
if abs(s1 - s3) > 0.01*s3
  if d23 > 0 and d12 > d23 and d12 < 100*d23
    let alpha = log10(d12/d23)
    let kflicker = d12/(1e4^(-alpha) - 1e5^(-alpha))
    let white = s3 - kflicker*1e6^(-alpha)
  else
    let fit = 0
  end
end
if white <= 0
  let fit = 0
end
let en_white = 1e9*sqrt(abs(white))
let model_10m = 1e9*sqrt(abs(white + kflicker*1e7^(-alpha)))
echo "{$prefix}en_white_nv = $&en_white"
echo "{$prefix}flicker_alpha = $&alpha"
echo "en_model_10mhz_nv = $&model_10m" >> $meta
echo "fit = $&fit" >> $meta

* TRNOISE SOURCE
* trnoise draws a Gaussian sample every nt and joins the samples linearly,
* so its white density is 2 na^2 nt. Its 1/f part is Kasdin's sequence on
* a white sequence of deviation namp, of density 2 namp^2 nt (2 pi f nt)^-alpha
* for f nt << 1. The interpolation shapes both by sinc^4(f nt), which the
* post script takes out of the output.
set nt = 10n
set tstop = 200u
let na = sqrt(abs(white)/(2*$nt))
let namp = sqrt(kflicker*(2*pi)^alpha*$nt^(alpha - 1)/2)
set na = "$&na"
set namp = "$&namp"
set alpha = "$&alpha"
echo "nt_s = $nt" >> $meta
echo "trnoise_na_v = $na" >> $meta
echo "trnoise_namp_v = $namp" >> $meta
echo "trnoise_alpha = $alpha" >> $meta

* TRANSIENT
* Same static case, inputs at VC. ngspice seeds trnoise afresh in every
* run, so each run draws a new record. The record is sampled at the
* trnoise grid, where the simulator always has a time point.
if fit > 0
  destroy all
  alter @vid[trnoise] = [ $na $nt $alpha $namp ]
  option reltol=1e-4
  tran $nt $tstop 0 2.5n
  let vd = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  linearize vd vin
  wrdata noise_tran.txt vd vin
end
.endc
