# Deep-triode noise at tt, 27 C, 3.3 V, VC = 1.1841 V

Written by sim/noise/triode.py (`make triode`) from cells/*.spice; do not edit.

## One device, channel thermal noise at 10 MHz

| Case | V_GS (V) | V_DS (V) | V_DS / V_DSsat | g_ds0 (uS) | ngspice (pA/rtHz) | 4kT g_ds0 (pA/rtHz) | long-channel factor | ngspice / (factor 4kT g_ds0), power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MS1 at its operating point | 1.1859 | 0.169 | 0.528 | 4.193 | 0.2464 | 0.2636 | 0.767 | 1.138 |
| MR1 at its operating point | 1.1841 | 0.1707 | 0.536 | 4.174 | 0.2460 | 0.2630 | 0.765 | 1.144 |
| MS1 gate, V_DS = 1 mV | 1.1859 | 0.001 | 0.003 | 4.193 | 0.2343 | 0.2636 | 0.998 | 0.791 |
| MS1 gate, saturated | 1.1859 | 1.5 | 4.690 | 4.193 | 0.2883 | 0.2636 | 0.667 | 1.794 |
| fully on, V_DS = 1 mV | 3.3000 | 0.001 | 0.001 | 24.65 | 0.5558 | 0.6392 | 1.000 | 0.756 |
| fully on, W = 4 um, L = 1 um (trim size) | 3.3000 | 0.001 | 0.001 | 1017 | negative, -3.17e-25 A^2/Hz | 4.1056 | 1.000 | -0.019 |

g_ds0 is the model's own g_ds at V_DS = 0 and the same V_GS, where 4kT g_ds0 must hold exactly. For MS1 the square law gives mu C_ox (W/L)(V_GS - V_th) = 3.636 uS (mu C_ox = 88 uA/V^2, V_th = 0.792 V from the model).

## Contributions to the output noise of nq_lpf, 10 kHz to 10 MHz

| Device | differential (nVrms) | of which channel (nVrms) | common mode (nVrms) |
| --- | --- | --- | --- |
| MS1 | 4.967 | 0.02421 | 1.284e+05 |
| MS2 | 4.967 | 0.02421 | 1.284e+05 |
| MR1 | 3.627e-07 | 3.491e-07 | 1.293e+05 |
| MR2 | 3.627e-07 | 3.491e-07 | 1.293e+05 |
| nq_cmfb, all devices | 7.024 | | 3.892e+05 |
| nq_lpf, all devices | 194788 | | 416009 |

| Group, both transconductors | Share of the differential output noise power |
| --- | --- |
| trims | 45.7 % |
| quad | 29.2 % |
| mirror | 21 % |
| balance | 4.2 % |
| cascodes | 0.00926 % |
| replicas | 2.02e-07 % |
| nq_cmfb | 1.3e-07 % |
| flicker, every device | 21.7 % |

The noise of the four triode devices would have to be 3.93e+03 times its model value (in rms) to raise the differential output noise by 1 %.

## Mismatch samples (tt_mm, fixed seeds), differential output

| Seed | V_OD (mV) | nq_cmfb (nVrms) | triode devices (nVrms) | nq_lpf (uVrms) | triode factor for +1 % |
| --- | --- | --- | --- | --- | --- |
| 1 | -3.549 | 3086 | 1892 | 199.4 | 15 |
| 2 | 7.297 | 1.038e+04 | 6506 | 195.2 | 4.37 |
| 3 | 3.479 | 5148 | 3353 | 198.8 | 8.46 |
