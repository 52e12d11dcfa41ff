* tran stub: first-order filter with a cubic input stage, gm = 150u (VC - 0.8) into 1 pF
.param vdd = 3.3
.param kgm = 150u
.param kcm = 150u
.param cubic = 0.5
.func on(supply) {0.5*(1 + tanh((supply - 2.5)/0.02))}
.func cmdrive(error) {error}

* C dVod/dt = gm (Vid - cubic Vid^3 - Vod) and C dVocm/dt = gcm (Vicm - Vocm),
* both switched on as the supply passes 2.5 V. cmdrive is linear, so common-mode
* steps up and down settle alike.
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
bp VSS OUTP i = 'on(v(VDD))*(kgm*(v(VC)-0.8)*(v(INP,INN) - cubic*v(INP,INN)*v(INP,INN)*v(INP,INN) - v(OUTP,OUTN))/2 + kcm*(v(VC)-0.8)*cmdrive((v(INP)+v(INN))/2 - (v(OUTP)+v(OUTN))/2))'
bn VSS OUTN i = 'on(v(VDD))*(-kgm*(v(VC)-0.8)*(v(INP,INN) - cubic*v(INP,INN)*v(INP,INN)*v(INP,INN) - v(OUTP,OUTN))/2 + kcm*(v(VC)-0.8)*cmdrive((v(INP)+v(INN))/2 - (v(OUTP)+v(OUTN))/2))'
cp OUTP VSS 1p
cn OUTN VSS 1p
rleakp OUTP VSS 1g
rleakn OUTN VSS 1g
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends
