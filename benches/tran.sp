* tran bench of nq_lpf: step cross-check, THD, common-mode steps, start-up
.param vcset=1.2

* Each input is a dc, ac and step source in series with a tone source, so
* that one circuit serves every analysis and alter sets each waveform.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvc vc 0 {vcset}
vinp inpx 0 dc {vcset} ac 0.5 pulse({vcset} {vcset} 0 1n 1n 1 2)
vinn innx 0 dc {vcset} ac 0.5 180 pulse({vcset} {vcset} 0 1n 1n 1 2)
vtonep inp inpx dc 0 sin(0 0 1meg)
vtonen inn innx dc 0 sin(0 0 1meg)
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

.include setting.inc

.control
set meta = tran_meta.txt
echo "found = $found" > $meta
echo "vc_v = $vcset" >> $meta
if $found eq 1
  echo "vc_10mhz_v = $vcset"
else
  echo "vc_fallback_v = $vcset"
end

* OPERATING POINT AND CUTOFF AT THE SETTING
* This operating point is also the target of the start-up run: same VC,
* VDD and inputs.
alter vvc dc = $vcset
alter vinp dc = $vcset
alter vinn dc = $vcset
op
let vsup = v(vdd)
set vsup = "$&vsup"
let outp_op = v(outp)
let outn_op = v(outn)
echo "startup_outp_v = $&outp_op" >> $meta
echo "startup_outn_v = $&outn_op" >> $meta
ac dec 50 100k 1g
let gdiff = db(v(outp) - v(outn))
meas ac gref_set find gdiff at=100k
let gcut = gref_set - 3.0103
let fcut_set = -1
meas ac fcut_set when gdiff=$&gcut
echo "fc_ac_hz = $&fcut_set" >> $meta
destroy all

* Every transient runs at reltol = 1e-4 or tighter.
option reltol=1e-4

* DIFFERENTIAL STEP
* 50 mV differential, 25 mV on each input, at 10 ns. Its target is the
* operating point with the stepped inputs.
set tstep = 10e-9
let vstp = $vcset + 0.025
let vstn = $vcset - 0.025
set vstp = "$&vstp"
set vstn = "$&vstn"
alter vinp dc = $vstp
alter vinn dc = $vstn
op
let vd_final = v(outp) - v(outn)
echo "step_final_v = $&vd_final" >> $meta
echo "step_at_s = $tstep" >> $meta
destroy all
alter @vinp[pulse] = [ $vcset $vstp $tstep 0.1n 0.1n 1 2 ]
alter @vinn[pulse] = [ $vcset $vstn $tstep 0.1n 0.1n 1 2 ]
tran 0.1n 260n 0 0.1n
let vd = v(outp) - v(outn)
wrdata step.txt vd
destroy all

* THD
* 400 mVpp differential at 1 MHz, input common mode at VC. The filter
* settles for 1 us, then linearize samples the last two periods evenly.
alter vinp dc = $vcset
alter vinn dc = $vcset
alter @vinp[pulse] = [ $vcset $vcset 0 1n 1n 1 2 ]
alter @vinn[pulse] = [ $vcset $vcset 0 1n 1n 1 2 ]
alter @vtonep[sin] = [ 0 0.1 1e6 ]
alter @vtonen[sin] = [ 0 -0.1 1e6 ]
echo "tone_hz = 1e6" >> $meta
* The harmonics sit 45 dB to 70 dB below the tone.
option reltol=1e-5 abstol=1e-14 vntol=1e-8
tran 0.5n 3u 1u 0.5n
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
linearize vd vcm
wrdata thd.txt vd vcm
* ngspice's own Fourier analysis of the last period, for the post script
* to compare. nfreqs counts the DC term, so 10 reaches harmonic 9.
set nfreqs = 10
set fourgridsize = 2000
fourier 1e6 vd > fourier.txt
destroy all
option reltol=1e-4 abstol=1e-12 vntol=1e-6
alter @vtonep[sin] = [ 0 0 1e6 ]
alter @vtonen[sin] = [ 0 0 1e6 ]

* COMMON-MODE STEPS
* Both inputs step 50 mV up, then in a second run 50 mV down, at 20 ns from
* VC at the setting, 1.0 V and 1.6 V. Each target is the operating point with
* the stepped inputs. Each record ends 1 us after the edge, and a step still
* outside its band then prints the mark of one that never settled.
set tcm = 20e-9
echo "cm_step_at_s = $tcm" >> $meta
set k = 1
foreach vcnow $vcset 1.0 1.6
  foreach vstep 0.05 -0.05
    let vstepped = $vcnow + $vstep
    set vstepped = "$&vstepped"
    alter vvc dc = $vcnow
    alter vinp dc = $vstepped
    alter vinn dc = $vstepped
    op
    let cm_target = (v(outp) + v(outn))/2
    echo "cm_vc_$k = $vcnow" >> $meta
    echo "cm_step_$k = $vstep" >> $meta
    echo "cm_target_$k = $&cm_target" >> $meta
    destroy all
    alter @vinp[pulse] = [ $vcnow $vstepped $tcm 1n 1n 1 2 ]
    alter @vinn[pulse] = [ $vcnow $vstepped $tcm 1n 1n 1 2 ]
    tran 0.2n 1.02u 0 0.5n
    let vcm = (v(outp) + v(outn))/2
    wrdata cm_$k vcm
    destroy all
    let k = $k + 1
    set k = "$&k"
  end
end

* START-UP
* VDD ramps from 0 V in 1 us with VC, the inputs and IBIAS present, and the
* run lasts 40 us, twice the specification's 20 us.
alter vvc dc = $vcset
alter vinp dc = $vcset
alter vinn dc = $vcset
alter @vinp[pulse] = [ $vcset $vcset 0 1n 1n 1 2 ]
alter @vinn[pulse] = [ $vcset $vcset 0 1n 1n 1 2 ]
alter @vsupply[pwl] = [ 0 0 1u $vsup ]
tran 10n 40u 0 10n
wrdata startup.txt v(outp) v(outn)
.endc
