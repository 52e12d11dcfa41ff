* nq_lpf common-mode conductance per output at 2 MHz
.param vcset=1.2

vsupply vdd 0 {vdd}
vvc vc 0 {vcset}
vinp inp 0 {vcset}
vinn inn 0 {vcset}
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf

* Equal currents into both outputs move only the common mode. The .ac uses
* 1 A; the transient 1 uA peak at 2 MHz checks the admittance's magnitude.
iinjp 0 outp dc 0 ac 1 sin(0 1u 2meg)
iinjn 0 outn dc 0 ac 1 sin(0 1u 2meg)

.control
ac lin 1 2meg 2meg
let admittance = 1/((v(outp) + v(outn))/2)
let conductance = 1e6*real(admittance)
let magnitude = 1e6*abs(admittance)
echo "cm_conductance_us = $&conductance"
echo "cm_admittance_us = $&magnitude"
tran 2n 10u 0 2n
let vcm = (v(outp) + v(outn))/2
linearize vcm
fourier 2meg vcm
.endc
