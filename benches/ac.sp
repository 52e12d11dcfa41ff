* ac bench of nq_lpf: 10 MHz setting, window ends, integrator
.param vcset=1.2

* FILTER
vsupply vdd 0 {vdd}
vvc vc 0 {vcset}
vinp inp 0 dc {vcset} ac 0.5
vinn inn 0 dc {vcset} ac 0.5 180
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

* INPUT TRANSCONDUCTANCE
* A copy of gm1 with its outputs held at VC gives the short-circuit
* transconductance that the filter's gm1 has at the same bias.
vgsup gvdd 0 {vdd}
xgm gvdd 0 inp inn goutp goutn vc gibias gcmt gtrack nq_gm
xgmcm gvdd 0 goutp goutn vc gibias gcmt gtrack nq_cmfb
igref gibias 0 5u
vgoutp goutp 0 {vcset}
vgoutn goutn 0 {vcset}

* INTEGRATOR
* gm1 with its own CMFB into the filter's MIM units and the gates of a
* second transconductor, which has its own CMFB and load.
visup ivdd 0 {vdd}
viinp iinpsrc 0 dc {vcset} ac 0.5
viinn iinnsrc 0 dc {vcset} ac 0.5 180

* DC servo of the integrator's differential output
* A mismatch sample's offset times the open-loop gain would put the outputs
* hundreds of millivolts apart and one side into triode. This loop holds
* them together at DC, as gm2 does in the filter, and with 40000 s of time
* constant it has no effect at 1 Hz. The common mode is left to the CMFB.
eservodiff iservoin 0 ioutp ioutn 1
rservo iservoin iservo 1e9
cservo iservo 0 40u
eservop iinp iinpsrc iservo 0 -0.5
eservon iinn iinnsrc iservo 0 0.5
xint ivdd 0 iinp iinn ioutp ioutn vc iibias icmt itrack nq_gm
xintcm ivdd 0 ioutp ioutn vc iibias icmt itrack nq_cmfb
iiref iibias 0 5u
xcip1 ioutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcip2 ioutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcip3 ioutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcip4 ioutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcin1 ioutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcin2 ioutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcin3 ioutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcin4 ioutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xload ivdd 0 ioutp ioutn loutp loutn vc liibias lcmt ltrack nq_gm
xloadcm ivdd 0 loutp loutn vc liibias lcmt ltrack nq_cmfb
liref liibias 0 5u
xclp1 loutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xclp2 loutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xclp3 loutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xclp4 loutp 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcln1 loutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcln2 loutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcln3 loutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
xcln4 loutn 0 sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05

.include setting.inc

.control
* FILTER AND INTEGRATOR AT THE SETTING
alter vvc dc = $vcset
alter vinp dc = $vcset
alter vinn dc = $vcset
alter vgoutp dc = $vcset
alter vgoutn dc = $vcset
alter viinp dc = $vcset
alter viinn dc = $vcset
op
let idd = -1e6*i(vsupply)
set idd = "$&idd"
let integrator_vod = 1e3*(v(ioutp) - v(ioutn))
set integrator_vod = "$&integrator_vod"
let vsupply = v(vdd)
set vsupply = "$&vsupply"
ac dec 50 1 100meg
let gain = (v(ioutp) - v(ioutn))/(v(iinp) - v(iinn))
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gaindb at=1
meas ac integrator_phase_deg find phase at=10meg
let transconductance = abs(i(vgoutp) - i(vgoutn))
meas ac transconductance_s find transconductance at=100k

* FIGURES
let cmlow = $cm_low
let cmhigh = $cm_high
let cmworst = abs(cmlow)
if abs(cmhigh) > cmworst
  let cmworst = abs(cmhigh)
end
echo "window_cm_low_mv = $cm_low"
echo "window_cm_high_mv = $cm_high"
echo "window_cm_err_mv = $&cmworst"
if $fc_low > 0
  let fcmin = $fc_low/1e6
  echo "fc_min_mhz = $&fcmin"
end
if $fc_high > 0
  let fcmax = $fc_high/1e6
  echo "fc_max_mhz = $&fcmax"
end
if $fc_low > 0 and $fc_high > 0
  let ratio = $fc_high/$fc_low
  echo "tune_ratio = $&ratio"
end
if $found eq 1
  let phase_error = integrator_phase_deg + 90
  let phase_mag = abs(phase_error)
  let gmnow = transconductance_s*1e6
  let efficiency = transconductance_s/($idd*1e-6*$vsupply)
  echo "vc_10mhz_v = $vcset"
  echo "idd_ua = $idd"
  echo "gm1_us = $&gmnow"
  echo "gac_pdiss = $&efficiency"
  echo "excess_phase_deg = $&phase_mag"
  echo "excess_phase_signed_deg = $&phase_error"
else
  echo "vc_fallback_v = $vcset"
end
echo "integrator_vod_mv = $integrator_vod"
.endc
