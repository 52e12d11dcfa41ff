* offset stub: first-order filter with a 3 mV input offset, DC gain 0.8 and a capacitive supply path into OUTP
.param vdd = 3.3
.param kgm1 = 120u
.param kgm2 = 150u
.param vos = 3m
.param icm = 20u
.param csup = 0.05p

* C dVod/dt = gm1 (Vid + vos) - gm2 Vod + i(csup), gm = k (VC - 0.8). The
* supply current of csup is copied into OUTP by fsup, so that csup loads
* neither output.
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
bp VSS OUTP i = '(kgm1*(v(VC)-0.8)*(v(INP,INN) + vos) - kgm2*(v(VC)-0.8)*v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC)) + icm'
bn VSS OUTN i = '-(kgm1*(v(VC)-0.8)*(v(INP,INN) + vos) - kgm2*(v(VC)-0.8)*v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC)) + icm'
cp OUTP VSS 1p
cn OUTN VSS 1p
cs VDD sense {csup}
vsense sense VSS 0
fsup VSS OUTP vsense 1
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends
