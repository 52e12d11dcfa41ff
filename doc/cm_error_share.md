# Output common-mode error of nq_lpf at the low end of the VC window

Written by `make cmshare` (sim/lpf/cm_share.py) from the committed cells; do not edit. ff, -40 C, 3.6 V, VC = 1.0 V, both inputs at VC.

Without mismatch: error +5.86 mV, cutoff 8.75 MHz. Each device's gate was shifted by 1 mV without mismatch; its share is the change of the error times its own sigma of V_GS. Groups join instances that differ only in a unit number, and the nq_gm rows name gm1 (xg1) and gm2 (xg2).

| Group | Devices | Change per mV of one device (mV) | Share, 1 sigma (mV) |
|---|---|---|---|
| xcm.xmcmt | 1 | -2.182 | 6.82 |
| xcm.xpa | 1 | +1.976 | 4.09 |
| xcm.xpb | 1 | -1.886 | 3.90 |
| xcm.xptb | 1 | +2.046 | 2.77 |
| xcm.xpta | 1 | -1.811 | 2.45 |
| xcm.xptf | 1 | -0.560 | 1.83 |
| xg2.xmt | 4 | +0.283 | 1.77 |
| xg1.xmt | 4 | +0.283 | 1.77 |
| xcm.xmr1 | 1 | +0.585 | 1.33 |
| xcm.xmr2 | 1 | +0.585 | 1.33 |
| xcm.xptt | 6 | -0.110 | 1.25 |
| xcm.xms1 | 1 | -0.501 | 1.14 |
| xcm.xms2 | 1 | -0.501 | 1.14 |
| xg2.xpbd | 2 | +0.142 | 0.66 |
| xg1.xpbd | 2 | +0.142 | 0.66 |
| xcm.xmrep | 1 | -0.186 | 0.57 |
| xcm.xprd | 4 | -0.051 | 0.48 |
| xg2.xpm0 | 2 | +0.247 | 0.46 |
| xg2.xpbt | 12 | +0.028 | 0.44 |
| xg1.xpbt | 12 | +0.028 | 0.44 |
| xg1.xpm0 | 2 | +0.237 | 0.44 |
| xg2.xmra | 1 | +0.269 | 0.34 |
| xg2.xmrb | 1 | +0.269 | 0.34 |
| xg1.xmra | 1 | +0.258 | 0.33 |
| xg1.xmrb | 1 | +0.258 | 0.33 |
| xg2.xpm1 | 2 | -0.123 | 0.23 |
| xg2.xpm2 | 2 | -0.123 | 0.23 |
| xg1.xpm1 | 2 | -0.118 | 0.22 |
| xg1.xpm2 | 2 | -0.118 | 0.22 |
| xg2.xq.xm1 | 1 | -0.133 | 0.17 |
| xg2.xq.xm2 | 1 | -0.133 | 0.17 |
| xg2.xq.xm3 | 1 | -0.133 | 0.17 |
| xg2.xq.xm4 | 1 | -0.133 | 0.17 |
| xg1.xq.xm1 | 1 | -0.127 | 0.16 |
| xg1.xq.xm2 | 1 | -0.127 | 0.16 |
| xg1.xq.xm3 | 1 | -0.127 | 0.16 |
| xg1.xq.xm4 | 1 | -0.127 | 0.16 |
| xcm.xmdmp | 1 | -0.013 | 0.04 |
| xcm.xpr | 2 | -0.003 | 0.01 |
| xg2.xpc0 | 2 | +0.002 | 0.01 |
| xg1.xpc0 | 2 | +0.002 | 0.01 |
| xg2.xpcd | 1 | -0.001 | 0.00 |
| xg1.xpcd | 1 | -0.001 | 0.00 |
| xg2.xpc1 | 2 | -0.001 | 0.00 |
| xg2.xpc2 | 2 | -0.001 | 0.00 |
| xg1.xpc1 | 2 | -0.001 | 0.00 |
| xg1.xpc2 | 2 | -0.001 | 0.00 |
| xg2.xmca | 1 | -0.001 | 0.00 |
| xg2.xmcb | 1 | -0.001 | 0.00 |
| xg1.xmca | 1 | -0.001 | 0.00 |
| xg1.xmcb | 1 | -0.001 | 0.00 |

Root sum of squares: 10.60 mV. Sigma over 40 mismatch samples (seeds 1 to 40) at the same point: 13.32 mV, mean +9.19 mV, largest +43.67 mV.

Cutoff at VC = 1.0 V over the same samples: mean 8.95 MHz, sigma 0.81 MHz, highest 11.02 MHz; 4 of 40 above 10 MHz. A straight line through the samples gives 0.0608 MHz of cutoff per mV of error and 8.39 MHz at none (correlation 0.9990).
