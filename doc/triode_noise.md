# Deep-triode noise at tt, 27 C, 3.3 V, VC = 1.1072 V

Written by sim/noise/triode.py (`make triode`) from cells/*.spice; do not edit.

## One device, channel thermal noise at 10 MHz

| Case | V_GS (V) | V_DS (V) | V_DS / V_DSsat | g_ds0 (uS) | ngspice (pA/rtHz) | 4kT g_ds0 (pA/rtHz) | long-channel factor | ngspice / (factor 4kT g_ds0), power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MS1 at its operating point | 1.1109 | 0.1211 | 0.488 | 3.291 | 0.2130 | 0.2336 | 0.782 | 1.063 |
| MR1 at its operating point | 1.1072 | 0.124 | 0.505 | 3.25 | 0.2119 | 0.2321 | 0.776 | 1.074 |
| MS1 gate, V_DS = 1 mV | 1.1109 | 0.001 | 0.004 | 3.291 | 0.2060 | 0.2336 | 0.998 | 0.779 |
| MS1 gate, saturated | 1.1109 | 1.5 | 6.045 | 3.291 | 0.2500 | 0.2336 | 0.667 | 1.718 |
| fully on, V_DS = 1 mV | 3.3000 | 0.001 | 0.001 | 25.3 | 0.5823 | 0.6476 | 1.000 | 0.809 |
| fully on, W = 4 um, L = 2 um (trim size) | 3.3000 | 0.001 | 0.001 | 513.7 | 2.1147 | 2.9182 | 1.000 | 0.525 |

g_ds0 is the model's own g_ds at V_DS = 0 and the same V_GS, where 4kT g_ds0 must hold exactly. For MS1 the square law gives mu C_ox (W/L)(V_GS - V_th) = 2.876 uS (mu C_ox = 88 uA/V^2, V_th = 0.800 V from the model).

## Contributions to the output noise of nq_lpf, 10 kHz to 10 MHz

| Device | differential (nVrms) | of which channel (nVrms) | common mode (nVrms) |
| --- | --- | --- | --- |
| MS1 | 20.84 | 0.03098 | 1.273e+05 |
| MS2 | 20.84 | 0.03098 | 1.273e+05 |
| MR1 | 2.34e-06 | 2.333e-06 | 1.239e+05 |
| MR2 | 2.34e-06 | 2.333e-06 | 1.239e+05 |
| nq_cmfb, all devices | 29.47 | | 3.734e+05 |
| nq_lpf, all devices | 116982 | | 387136 |

| Group, both transconductors | Share of the differential output noise power | Share of the common-mode output noise power |
| --- | --- | --- |
| quad | 73.9 % | 1.11 % |
| mirror | 26.1 % | 0.949 % |
| cascodes | 0.0643 % | 0.00478 % |
| nq_cmfb | 6.35e-06 % | 93 % |
| replicas | 3.34e-06 % | 1.6 % |
| trims | 8.45e-21 % | 2.69 % |
| balance | 1.89e-21 % | 0.626 % |
| flicker, every device | 3.96 % | 3.1 % |

The balance sources (PBD, PBT) and the trims (MT) sit on PG, and the mirror group holds PM0 beside PM1 and PM2. nq_cmfb counts every one of its devices, the tail PTF and PTT and the TRACK line MREP and PRD among them.

The noise of the four triode devices would have to be 563 times its model value (in rms) to raise the differential output noise by 1 %.

## Mismatch samples (tt_mm, fixed seeds), differential output

| Seed | V_OD (mV) | nq_cmfb (nVrms) | triode devices (nVrms) | nq_lpf (uVrms) | triode factor for +1 % |
| --- | --- | --- | --- | --- | --- |
| 1 | 1.180 | 913.4 | 679 | 116.4 | 24.3 |
| 2 | 4.096 | 4287 | 2992 | 114.2 | 5.51 |
| 3 | 2.760 | 1610 | 1111 | 116.7 | 14.9 |
