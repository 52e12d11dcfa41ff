* noise stub: first-order filter, gm = 150u (VC - 0.8) into 1 pF, sensing INP through 100k with 10 uA of flicker current
.param vdd = 3.3
.param kgm = 150u

* rn carries 10 uA from ibody into INP, so its noise is 4kTR plus
* kf I^2 R^2 / f, and the stage takes the 1 V drop out of v(x).
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
ibody VSS x 10u
rn x INP 100k rflicker
.model rflicker r kf=5e-10 af=2
bp VSS OUTP i = 'kgm*(v(VC)-0.8)*(v(x,INN) - 1 - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
bn VSS OUTN i = '-kgm*(v(VC)-0.8)*(v(x,INN) - 1 - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
cp OUTP VSS 1p
cn OUTN VSS 1p
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends
