* Supply rejection of a resistor-loaded pair, symmetric and with 4 % mismatch
.param rload=50k rout=50k
.param loadp=1 loadn=1 outp_r=1 outn_r=1

vdd vdd 0 dc 3.0 ac 1

* each side follows VDD by rout/(rload + rout) = 0.5 V/V
rlp vdd outp {rload*loadp}
rln vdd outn {rload*loadn}
rop outp 0 {rout*outp_r}
ron outn 0 {rout*outn_r}

.control
set num_threads=1
let pass = 0
while pass < 4
  if pass = 0
    echo
    echo "symmetric"
  end
  if pass = 1
    alterparam loadp=1.04
    reset
    echo
    echo "load resistor 4 % high on one side"
  end
  if pass = 2
    alterparam loadp=1
    alterparam outp_r=1.04
    reset
    echo
    echo "output resistance 4 % high on one side"
  end
  * 0.923 moves that side's supply gain from 0.5 to 0.52 V/V
  if pass = 3
    alterparam loadp=0.923
    alterparam outp_r=1
    reset
    echo
    echo "supply gain 4 % high on one side"
  end
  ac lin 1 1e6 1e6
  let side_gain = mag(v(outp))
  let diff_gain = mag(v(outp) - v(outn))
  let diff_gain_mv = 1e3*diff_gain
  echo "side_supply_gain = $&side_gain"
  echo "diff_supply_gain_mv_per_v = $&diff_gain_mv"
  if diff_gain > 0
    let psrr_db = -20*log10(diff_gain)
    echo "psrr_db = $&psrr_db"
  else
    echo "psrr_db = inf"
  end
  let pass = pass + 1
end
.endc
.end
