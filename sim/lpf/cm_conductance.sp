* nq_lpf common-mode conductance per output at 2 MHz
.param vcset=1.2

vsupply vdd 0 {vdd}
vvc vc 0 {vcset}
vinp inp 0 {vcset}
vinn inn 0 {vcset}
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

* One ampere into each output moves only the common mode.
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1

.control
ac lin 1 2meg 2meg
let admittance = 1/((v(outp) + v(outn))/2)
let conductance = 1e6*real(admittance)
echo "cm_conductance_us = $&conductance"
.endc
