# Output common-mode error of nq_lpf at the low end of the VC window

Written by `make cmshare` (sim/lpf/cm_share.py) from the committed cells; do not edit. ff, -40 C, 3.6 V, VC = 1.0 V, both inputs at VC.

Without mismatch: error +2.24 mV, cutoff 8.87 MHz. Each device's gate was shifted by 1 mV without mismatch; its share is the change of the error times its own sigma of V_GS. Groups join instances that differ only in a unit number, and the nq_gm rows name gm1 (xg1) and gm2 (xg2).

| Group | Devices | Change per mV of one device (mV) | Share, 1 sigma (mV) |
|---|---|---|---|
| xcm.xmcmt | 2 | -0.619 | 3.87 |
| xcm.xpa | 1 | +1.092 | 2.26 |
| xcm.xptb | 2 | +0.827 | 2.24 |
| xcm.xpb | 1 | -1.053 | 2.18 |
| xcm.xpta | 2 | -0.772 | 2.09 |
| xcm.xmr1 | 1 | +0.544 | 1.24 |
| xcm.xmr2 | 1 | +0.544 | 1.24 |
| xcm.xms1 | 1 | -0.501 | 1.14 |
| xcm.xms2 | 1 | -0.501 | 1.14 |
| xcm.xptf | 1 | -0.315 | 1.03 |
| xg2.xmt | 4 | +0.158 | 0.99 |
| xg1.xmt | 4 | +0.158 | 0.99 |
| xcm.xptt | 6 | -0.062 | 0.70 |
| xg2.xpbd | 2 | +0.079 | 0.37 |
| xg1.xpbd | 2 | +0.079 | 0.37 |
| xcm.xmrep | 1 | -0.088 | 0.27 |
| xg1.xpbt | 12 | +0.015 | 0.25 |
| xg2.xpbt | 12 | +0.015 | 0.25 |
| xg2.xpm0 | 2 | +0.134 | 0.25 |
| xg1.xpm0 | 2 | +0.132 | 0.24 |
| xcm.xprd | 4 | -0.024 | 0.23 |
| xg2.xmra | 1 | +0.146 | 0.19 |
| xg2.xmrb | 1 | +0.146 | 0.19 |
| xg1.xmra | 1 | +0.144 | 0.18 |
| xg1.xmrb | 1 | +0.144 | 0.18 |
| xg2.xpm1 | 2 | -0.067 | 0.12 |
| xg2.xpm2 | 2 | -0.067 | 0.12 |
| xg1.xpm1 | 2 | -0.066 | 0.12 |
| xg1.xpm2 | 2 | -0.066 | 0.12 |
| xg2.xq.xm1 | 1 | -0.072 | 0.09 |
| xg2.xq.xm2 | 1 | -0.072 | 0.09 |
| xg2.xq.xm3 | 1 | -0.072 | 0.09 |
| xg2.xq.xm4 | 1 | -0.072 | 0.09 |
| xg1.xq.xm1 | 1 | -0.071 | 0.09 |
| xg1.xq.xm2 | 1 | -0.071 | 0.09 |
| xg1.xq.xm3 | 1 | -0.071 | 0.09 |
| xg1.xq.xm4 | 1 | -0.071 | 0.09 |
| xcm.xmdmp | 2 | -0.004 | 0.02 |
| xg2.xpc0 | 2 | +0.001 | 0.00 |
| xg1.xpc0 | 2 | +0.001 | 0.00 |
| xcm.xpr | 2 | -0.000 | 0.00 |
| xg2.xpcd | 1 | -0.000 | 0.00 |
| xg1.xpcd | 1 | -0.000 | 0.00 |
| xg2.xpc1 | 2 | -0.000 | 0.00 |
| xg2.xpc2 | 2 | -0.000 | 0.00 |
| xg1.xpc1 | 2 | -0.000 | 0.00 |
| xg1.xpc2 | 2 | -0.000 | 0.00 |
| xg2.xmca | 1 | -0.000 | 0.00 |
| xg2.xmcb | 1 | -0.000 | 0.00 |
| xg1.xmca | 1 | -0.000 | 0.00 |
| xg1.xmcb | 1 | -0.000 | 0.00 |

Root sum of squares: 6.65 mV. Sigma over 40 mismatch samples (seeds 1 to 40) at the same point: 7.14 mV, mean +1.43 mV, largest +23.00 mV.

Cutoff at VC = 1.0 V over the same samples: mean 8.82 MHz, sigma 0.45 MHz, highest 10.12 MHz; 1 of 40 above 10 MHz. A straight line through the samples gives 0.0625 MHz of cutoff per mV of error and 8.73 MHz at none (correlation 0.9966).
