* offset bench of nq_lpf: input offset and supply rejection of one sample
.param vcset=1.2
* xcheck=1 adds the transient second values (signoff sim --at xcheck=1)
.param xcheck=0
.csparam xcheck={xcheck}

vsupply vdd 0 dc {vdd} ac 0 sin({vdd} 0 1meg)
vvc vc 0 {vcset}
vinp inp 0 dc {vcset} ac 0.5
vinn inn 0 dc {vcset} ac 0.5 180
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

.include setting.inc

.control
alter vvc dc = $vcset
alter vinp dc = $vcset
alter vinn dc = $vcset

* OPERATING POINT, BOTH INPUTS AT VC
op
let vsupply_dc = v(vdd)
set vsupply_dc = "$&vsupply_dc"
let vod = 1e3*(v(outp) - v(outn))
let cm_error = 1e3*((v(outp) + v(outn))/2 - $vcset)
set vod = "$&vod"
set cm_error = "$&cm_error"
destroy all

* SIGNAL GAIN
* The offset is referred to the input through this sample's own gain at
* 1 Hz, which is the DC gain gm1/gm2 of the filter: vos = vod/A0, the source
* in series with INP that the sample behaves as if it had.
ac lin 1 1 1
let dc_gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
set dc_gain = "$&dc_gain"
destroy all
ac lin 1 1meg 1meg
let signal_gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
set signal_gain = "$&signal_gain"
destroy all

* SUPPLY PATH
* 1 V on VDD and none on the inputs. A symmetric circuit cancels this in
* the differential output, so only a mismatch sample gives a real figure.
alter vinp acmag = 0
alter vinn acmag = 0
alter vsupply acmag = 1
ac lin 1 1meg 1meg
let supply_gain = mag(v(outp) - v(outn))
set supply_gain = "$&supply_gain"
destroy all
alter vsupply acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5

* NULLED INPUT
* -vos across the inputs must bring the output back to zero, which holds
* the referral to its sign and scale.
let vos = $vod/$dc_gain
let vnullp = $vcset - vos/2000
let vnulln = $vcset + vos/2000
alter vinp dc = $&vnullp
alter vinn dc = $&vnulln
op
let vod_null = 1e3*(v(outp) - v(outn))
set vod_null = "$&vod_null"
destroy all
alter vinp dc = $vcset
alter vinn dc = $vcset

* FIGURES
let rejection = 20*log10($signal_gain/$supply_gain)
if $found eq 1
  echo "vc_10mhz_v = $vcset"
  echo "vos_mv = $&vos"
  echo "psrr_db = $&rejection"
  echo "cm_setting_err_mv = $cm_error"
  echo "filter_dc_gain = $dc_gain"
  echo "vod_mv = $vod"
  echo "vod_nulled_mv = $vod_null"
else
  echo "vc_fallback_v = $vcset"
  echo "fallback_vos_mv = $&vos"
  echo "fallback_psrr_db = $&rejection"
  echo "fallback_cm_setting_err_mv = $cm_error"
  echo "fallback_filter_dc_gain = $dc_gain"
end

* SECOND VALUES
* 100 mV at 1 MHz on VDD in a transient. The 1 MHz part of the differential
* output over four whole periods gives the supply gain a second time.
if xcheck > 0
  alter @vsupply[sin] = [ $vsupply_dc 0.1 1e6 ]
  option reltol=1e-6 abstol=1e-15 vntol=1e-9
  tran 1n 6u 2u 1n
  linearize v(outp) v(outn)
  let last = length(time) - 2
  let vd = v(outp)[0,last] - v(outn)[0,last]
  let phase = 2*pi*1e6*time[0,last]
  let inphase = 2*mean(vd*cos(phase))
  let quadrature = 2*mean(vd*sin(phase))
  let supply_tran = sqrt(inphase^2 + quadrature^2)/0.1
  let rejection_tran = 20*log10($signal_gain/supply_tran)
  echo "psrr_tran_db = $&rejection_tran"
end
.endc
