* Load mirror cascode bias at the top of the VC window, replica headroom
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param vdd=3.0 vc=1.6
.param wrep=2.9 lrep=5.8
.param wp=10 lp=20
.param wbias={wp/5} lbias={lp}

vdd vdd 0 {vdd}
vc vc 0 {vc}

* REFERENCES AT THE CORNER
* replica device with its drain at 1.5 V
xnref dref vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wrep} l={lrep}
vdref dref 0 1.5
* pfet diode at V_SG = 1.5 V
xpref pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
vpg pg 0 1.5

* PLAN: CASCODE GATE FROM THE MIRROR'S TWO-DIODE STACK
xs1 s1 s1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
xs2 s2 s2 s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
xsrep s2 vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wrep} l={lrep}
xs3 s3 s1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l={lp}
xs4 sout s2 s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l={lp}
vsout sout 0 {vc}

* PROPOSED: WIDE-SWING MIRROR, CASCODE GATE FROM ITS OWN DIODE
* The mirror gate is taken from the cascode drain, so the replica sees one
* pfet threshold below VDD. The bias diode is five times narrower, so its
* V_SG covers the cascode V_SG plus the mirror device's V_DS,sat.
xw1 wa wg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
xw2 wg wcas wa vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
xwrep wg vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wrep} l={lrep}
xwb wcas wcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wbias} l={lbias}
xwbrep wcas vc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wrep} l={lrep}
xw3 wb wg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l={lp}
xw4 wout wcas wb vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*wp} l={lp}
vwout wout 0 {vc}

.control
set num_threads=1
let pass = 0
while pass < 3
  if pass = 1
    alterparam wp=20
    alterparam lp=10
    reset
  end
  if pass = 2
    alterparam wp=28
    alterparam lp=7
    reset
  end
  op
  let pfet_w = @m.xpref.msky130_fd_pr__pfet_g5v0d10v5[w]*1e6
  let pfet_l = @m.xpref.msky130_fd_pr__pfet_g5v0d10v5[l]*1e6
  echo
  echo "pfet_w_um = $&pfet_w"
  echo "pfet_l_um = $&pfet_l"

  * corner
  let nfet_vth = @m.xnref.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let pfet_vth = abs(@m.xpref.msky130_fd_pr__pfet_g5v0d10v5[vth])
  let pfet_id_ua = 1e6*abs(i(vpg))
  let ref_id_ua = 1e6*abs(i(vdref))
  echo "nfet_vth_v = $&nfet_vth"
  echo "pfet_vth_v = $&pfet_vth"
  echo "pfet_diode_id_ua = $&pfet_id_ua"
  echo "replica_id_at_1v5_ua = $&ref_id_ua"

  * plan, two-diode stack
  let vds = @m.xsrep.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let margin = vds - @m.xsrep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let ratio = @m.xsrep.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.xnref.msky130_fd_pr__nfet_g5v0d10v5[id]
  let out_ratio = abs(i(vsout))/(2*abs(i(vdref)))
  let casc_margin = abs(@m.xs4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xs4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo "stack_replica_vds_v = $&vds"
  echo "stack_replica_sat_margin_v = $&margin"
  echo "stack_replica_current_ratio = $&ratio"
  echo "stack_output_current_ratio = $&out_ratio"
  echo "stack_output_cascode_margin_v = $&casc_margin"

  * proposed, wide-swing
  let vds = @m.xwrep.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let margin = vds - @m.xwrep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let ratio = @m.xwrep.msky130_fd_pr__nfet_g5v0d10v5[id]/@m.xnref.msky130_fd_pr__nfet_g5v0d10v5[id]
  let out_ratio = abs(i(vwout))/(2*abs(i(vdref)))
  let mirror_margin = abs(@m.xw1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let casc_margin = abs(@m.xw4.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw4.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let input_casc_margin = abs(@m.xw2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let output_mirror_margin = abs(@m.xw3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xw3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let bias_margin = @m.xwbrep.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xwbrep.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  echo "wide_replica_vds_v = $&vds"
  echo "wide_replica_sat_margin_v = $&margin"
  echo "wide_replica_current_ratio = $&ratio"
  echo "wide_mirror_margin_v = $&mirror_margin"
  echo "wide_input_cascode_margin_v = $&input_casc_margin"
  echo "wide_output_mirror_margin_v = $&output_mirror_margin"
  echo "wide_bias_replica_margin_v = $&bias_margin"
  echo "wide_output_current_ratio = $&out_ratio"
  echo "wide_output_cascode_margin_v = $&casc_margin"
  let pass = pass + 1
end
.endc
.end
