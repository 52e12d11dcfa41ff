* Start-up judged against the run's own final value and against the operating point
.param vdd=3.0 vc=1.2
.param csense=1p rsense=1g cramp={csense*0.2/vdd}

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vc vc 0 {vc}

* IDEAL CMFB AROUND A CAPACITIVE DETECTOR
* The loop holds the detector node at VC. The slow DC path (rsense) is the
* only thing that removes charge from csense, so tau = rsense * csense = 1 ms.
* cramp couples 200 mV of wrong charge onto the detector during the ramp.
csense sense outcm {csense}
rsense sense outcm {rsense}
cramp sense vdd {cramp}
eloop outcm 0 vc sense 1e4

.control
set num_threads=1
let band = 5e-3

* reference from a separately solved operating point
op
let op_final = v(outcm)
echo "op_outcm_v = $&op_final"
set op_value = "$&op_final"

tran 20n 25u
let final = v(outcm)[length(v(outcm))-1]
echo "run_final_outcm_v = $&final"

* own final value
let err_own = abs(v(outcm) - final)
meas tran t_own when err_own=5e-3 fall=last
let startup_own_us = t_own*1e6
echo "startup_us_own_final = $&startup_own_us"

* operating point; never inside the band prints 1e6
let op_final = $op_value
let err_op = abs(v(outcm) - op_final)
let err_op_end = err_op[length(err_op)-1]
let err_op_end_mv = 1e3*err_op_end
echo "end_error_vs_op_mv = $&err_op_end_mv"
if err_op_end > band
  let startup_op_us = 1e6
else
  meas tran t_op when err_op=5e-3 fall=last
  let startup_op_us = t_op*1e6
end
echo "startup_us_op_final = $&startup_op_us"

meas tran v_after_ramp find v(outcm) at=1u
let drift_after_ramp_mv = 1e3*abs(final - v_after_ramp)
echo "drift_1us_to_25us_mv = $&drift_after_ramp_mv"

* long run, to show the true settling time
tran 1u 5m
let err_long = abs(v(outcm) - $op_value)
meas tran t_long when err_long=5e-3 fall=last
let settle_long_us = t_long*1e6
echo "settle_us_op_final_5ms_run = $&settle_long_us"
.endc
.end
