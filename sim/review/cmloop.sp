* Common-mode loop, integrator with two fixed poles, stability against fu
.param fu=16e6 fp1=25e6 fp2=30e6
.param cint=1p rpole=1k
.param gint={2*3.14159265*fu*cint}
.param cp1={1/(2*3.14159265*fp1*rpole)} cp2={1/(2*3.14159265*fp2*rpole)}

* OPEN LOOP FOR .AC
vac a 0 dc 0 ac 1
gola 0 xa a 0 {gint}
cola xa 0 {cint}
rola xa 0 1e12
e1a x1a 0 xa 0 1
r1a x1a p1a {rpole}
c1a p1a 0 {cp1}
e2a x2a 0 p1a 0 1
r2a x2a p2a {rpole}
c2a p2a 0 {cp2}

* CLOSED LOOP WITH A 50 MV STEP AT THE OUTPUT
vstep d 0 dc 0 pwl(0 0 10n 0 10.1n 50m)
gcl x 0 out 0 {gint}
ccl x 0 {cint}
e1 x1 0 x 0 1
r1 x1 p1 {rpole}
c1 p1 0 {cp1}
e2 x2 0 p1 0 1
r2 x2 p2 {rpole}
c2 p2 0 {cp2}
eout out d p2 0 1

.control
set num_threads=1
foreach unity 16e6 54e6 56e6 58e6
  alterparam fu=$unity
  reset
  echo
  echo "fu_hz = $unity"

  ac dec 200 1e5 1e9
  meas ac f_cross when vdb(p2a)=0
  let loop_phase = cph(v(p2a))
  meas ac phase_cross find loop_phase at=f_cross
  let margin_deg = 180 + phase_cross*180/3.14159265
  let f_cross_mhz = f_cross/1e6
  echo "crossover_mhz = $&f_cross_mhz"
  echo "phase_margin_deg = $&margin_deg"

  tran 0.1n 3u 0 0.1n
  let error = abs(v(out))
  meas tran early_peak max error from=0.2u to=0.4u
  meas tran late_peak max error from=2.8u to=3u
  let growth = late_peak/early_peak
  echo "late_over_early_amplitude = $&growth"
  if late_peak > 2e-3
    let settle_ns = 1e6
  else
    meas tran t_settle when error=2e-3 fall=last
    let settle_ns = (t_settle - 10n)*1e9
  end
  echo "cm_settle_ns = $&settle_ns"
end
.endc
.end
