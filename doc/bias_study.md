# Bias study of the nq_gm input quad

This note is written by `make bias` (`bias/study.py`) and is committed with its generator, so edit the generator rather than the note.

The input quad of `nq_gm` is four `nfet_g5v0d10v5` devices biased in saturation with every gate at VC and driven with phase set 2. We redo the thesis's optimisation of g_ac/P_diss on our own devices, with the common-mode ripple of the filter in the distortion constraint, and use it to choose the quad's size and to check the VC window. The study keeps the present quad device.

Every figure below comes from one run of `make bias`. It ran 15 ngspice sweeps (five corners at -40, 27 and 125 C, three device sizes in each deck) in `build/bias/runs/<corner>_<temp>`, 17 single-device runs of the finger-width scan in `build/bias/scan` and one sweep binned on total width in `build/bias/total_width`, on 8 workers, with ngspice-45 and the sky130A models under `$PDK_ROOT`. The sweeps took 9.7 s and the scan 9.1 s. The closed forms and the optimiser need no simulation.

## Proposal

| Item | Value | Reason |
| --- | --- | --- |
| Quad device | W = L = 5.8 um, 2 fingers of 2.9 um | offset and excess phase both inside their rows |
| Aspect ratio | W/L = 1, inside 0.74 to 1.15 | tune_high at ss 125 C and the ratios at ff -40 C bound it |
| VC window | 1.0 V to 1.6 V | 10 MHz setting from 1.057 V to 1.349 V |
| Filter offset, 3 sigma | 8.5 mV | limit 10 mV, with 200 um^2 loads at X/V_ov,p = 1 |
| Channel-charge lag at 10 MHz | 3.45 deg at the worst corner | limit 5 deg for the integrator |
| MIM lead capacitors | not needed | the lag reaches 5 deg only at W = L = 7.0 um |
| Model binning | per finger in every deck | total-width binning trips the kit's Pclm check at 2.9 um fingers and reads gds 4 times low |

At W/L = 1 the overdrive of the 10 MHz setting runs from 0.210 V (ff -40 C) to 0.706 V (ss 125 C). The constrained optimum of g_ac/P_diss allows an overdrive down to 0.181 V at ff -40 C, so a W/L up to 1.15 would still meet the distortion constraint and would raise g_ac/P_diss in proportion to the smaller overdrive. We keep W/L = 1, because the margin of tune_low at ff 27 C (7.75 MHz at VC = 1.0 V) shrinks at the same rate, and the loads, the replica and the CMFB are not in this study. The range of W/L assumes a feedforward error of 5 %. With the 16 % that matches the plan's schematic probe, no W/L meets the distortion constraint and tune_high together, and W/L = 1 keeps 5.5 dB of margin to the thd row in this model.

## Closed forms of chapter 3

The closed forms of "A Systematic Methodology to Improve CMOS Transconductors for Low Power and Wideband Operation", chapter 3, are in `bias/closed_form.py`: the two-input forms (eqns 3.7, 3.10 to 3.15) and the balanced four-input forms of Table 3.2(a) and eqns 3.44 to 3.53. Table 4.1 gives V_th = 0.84 V, but the calculated column of Table 4.2 follows the 0.8 V of the program in Appendix C, so we use 0.8 V. Table 3.2 labels its rows by phasing number, so its row "3 & 4" is phase set 2. A value agrees when it lies within one unit of the last printed digit, because the thesis neither rounds nor truncates consistently (0.30178 is printed 0.301 and 0.17647 is printed 0.177).

| Structure (Table 4.2) | V_bias (V) | Printed | Eqn | Agrees |
| --- | --- | --- | --- | --- |
| Two-MOS unbalanced | 1 | 0.287 | 0.2941 | no |
| Two-MOS unbalanced | 1.13 | 0.301 | 0.3018 | yes |
| Two-MOS unbalanced | 1.2 | 0.292 | 0.3000 | no |
| Two-MOS unbalanced | 1.5 | 0.28 | 0.2655 | no |
| Four-MOS balanced, phase set 1 | 0.9 | 0.215 | 0.2154 | yes |
| Four-MOS balanced, phase set 1 | 1 | 0.177 | 0.1765 | yes |
| Four-MOS balanced, phase set 1 | 1.2 | 0.1 | 0.1000 | yes |
| Four-MOS balanced, phase set 2 | 1 | 0.294 | 0.2941 | yes |
| Four-MOS balanced, phase set 2 | 1.13 | 0.301 | 0.3018 | yes |
| Four-MOS balanced, phase set 2 | 1.2 | 0.3 | 0.3000 | yes |
| Four-MOS balanced, phase set 2 | 1.5 | 0.265 | 0.2655 | yes |
| Four-MOS balanced, phase sets 3, 4, 9 | 0.9 | 0.246 | 0.2462 | yes |
| Four-MOS balanced, phase sets 3, 4, 9 | 1 | 0.235 | 0.2353 | yes |
| Four-MOS balanced, phase sets 3, 4, 9 | 1.2 | 0.2 | 0.2000 | yes |
| Four-MOS balanced, phase sets 5, 6, 8 | 1 | 0.0588 | 0.0588 | yes |
| Four-MOS balanced, phase sets 5, 6, 8 | 1.6 | 0.125 | 0.1250 | yes |
| Four-MOS balanced, phase sets 5, 6, 8 | 2 | 0.115 | 0.1154 | yes |

The optimum of phase set 2 with V_b = 1.6 V (eqn 3.11 in Table 3.2 form) is 1.1314 V with 0.3018 S/W, the bold row 1.13 V and 0.301. Eqn 3.10 of the unbalanced pair is the same function as phase set 2, yet 3 of its printed rows differ from it, at 1 V, 1.2 V, 1.5 V. No single V_th reproduces them (0.774 V, 0.780 V, 0.839 V would be needed), so they are kept as listed misses in `bias/tests/test_closed_form.py`.

The dependent optimum of eqn 3.14 is the stationary point of eqn 3.13, but it always leaves the pair with the smaller alpha at or below threshold, so in the square law the optimum with every device on is the edge where that pair turns on. The same holds for phase sets 1 and 2 in the dependent column of Table 3.2(a). The I_ss-constant column of Table 3.2(b) was not reproduced, because our quad current is not held constant.

## Constrained optimum

`bias/optimum.py` maximises g_ac/P_diss with SLSQP over the two overdrives X1 and X2 of phase set 2, with the mobility-reduction coefficients of Table 5.4 to first order in theta, DIS2 and DIS3 of section 5.2.1 held below n at the peak differential swing v, and the bounds 0.01 V to 2.5 V of Appendix C. It starts from 17 fixed points and keeps the best feasible result, and it reports a problem without a feasible point as infeasible.

| Case | X1 (V) | X2 (V) | g_ac/P_diss (S/W) | DIS3 | Thesis |
| --- | --- | --- | --- | --- | --- |
| Phase set 2, theta = 0.041, n = 1 %, v = 1 V | 0.5298 | 0.5298 | 0.3733 | 1.000 % | Table 6.1: 1.376 V, 0.3733 |
| Two-MOS, Appendix C result | 0.7686 | 0.4352 | 0.3049 | 0.887 % | printed 0.3044 |
| Two-MOS, solved | 0.5298 | 0.5298 | 0.3733 | 1.000 % |  |

The solver reproduces 0.3733 S/W. Table 6.1 prints V_GS = 1.376 V, which is X + 0.846 V (1.3758 V). The lower bound X = 0.01 V appears as 0.856 V in eight rows of that table, so chapter 6 converts with V_th = 0.846 V, not the 0.8 V of its program. The point printed under Appendix C meets both ratios but is not the optimum of the stated problem, because the balanced point reaches 0.3733. The least DIS3 inside the bounds is 0.242 %, so a limit below it is infeasible, and the tests hold both sides of that edge.

## Device fit

`bias/sweep.py` runs `sim/bias/device.sp` once per corner and temperature, one ngspice thread per run and one folder per run. Each deck sweeps V_GS from 0.4 V to 2.2 V at V_DS = 1.5 V for three devices with W = L and two fingers (3 um, 5.8 um and 10 um), then solves the operating point and an .ac at 10 MHz with V_GS = V_DS = 1.13 V. `bias/fit.py` fits I_D = K0 X^2 / (1 + theta X) with X = V_GS - V_th on relative residuals over 0.2 V to 1.0 V of overdrive, which covers every 10 MHz setting and both window ends. The point set follows the fitted V_th until it settles. mu C_ox is 2 K0 L / W.

| Corner | T (C) | K0 (uA/V^2) | mu C_ox (uA/V^2) | V_th (V) | theta (1/V) | rms (%) | Square-law V_th (V) | Square-law mu C_ox (uA/V^2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 65.86 | 131.7 | 0.8681 | +0.0388 | 0.09 | 0.8640 | 126.6 |
| tt | 27 | 42.82 | 85.6 | 0.7714 | +0.0281 | 0.18 | 0.7683 | 83.2 |
| tt | 125 | 25.18 | 50.4 | 0.6227 | -0.0065 | 0.48 | 0.6234 | 50.7 |
| ss | -40 | 64.61 | 129.2 | 0.8890 | +0.0397 | 0.09 | 0.8849 | 124.1 |
| ss | 27 | 41.95 | 83.9 | 0.7923 | +0.0281 | 0.19 | 0.7892 | 81.5 |
| ss | 125 | 24.61 | 49.2 | 0.6435 | -0.0080 | 0.49 | 0.6443 | 49.6 |
| ff | -40 | 67.11 | 134.2 | 0.8472 | +0.0380 | 0.09 | 0.8432 | 129.1 |
| ff | 27 | 43.46 | 86.9 | 0.7498 | +0.0233 | 0.21 | 0.7474 | 84.9 |
| ff | 125 | 25.75 | 51.5 | 0.6019 | -0.0052 | 0.47 | 0.6025 | 51.8 |
| sf | -40 | 65.95 | 131.9 | 0.8212 | +0.0366 | 0.08 | 0.8173 | 127.1 |
| sf | 27 | 42.87 | 85.7 | 0.7241 | +0.0247 | 0.19 | 0.7214 | 83.6 |
| sf | 125 | 25.26 | 50.5 | 0.5751 | -0.0096 | 0.50 | 0.5761 | 51.0 |
| fs | -40 | 65.91 | 131.8 | 0.9153 | +0.0432 | 0.09 | 0.9107 | 126.1 |
| fs | 27 | 42.54 | 85.1 | 0.8180 | +0.0268 | 0.20 | 0.8152 | 82.8 |
| fs | 125 | 24.78 | 49.6 | 0.6686 | -0.0143 | 0.53 | 0.6707 | 50.4 |

![Fitted V_th and theta of the quad device over temperature](bias/fit_temperature.png)

| Device | W = L (um) | V_th (V) | mu C_ox (uA/V^2) | theta (1/V) | Worst rms (%) |
| --- | --- | --- | --- | --- | --- |
| small | 3 | 0.575 to 0.925 | 49 to 137 | +0.001 to +0.103 | 0.54 |
| large | 10 | 0.576 to 0.912 | 51 to 137 | -0.020 to +0.026 | 0.54 |

The square-law fit at tt 27 C gives V_th = 0.768 V and mu C_ox = 83.2 uA/V^2, against 0.77 V and 88 uA/V^2 in the plan's device table. The same deck binned on total width (`build/bias/total_width/tt_27`) gives 0.777 V and 88.4 uA/V^2, so most of the difference is the binning described below.

Theta is small in this 5 V device. It is about +0.04 1/V at -40 C, +0.03 1/V at 27 C and slightly negative at 125 C, where the device is a little steeper than the square law over the window, and its value moves by about 0.02 1/V with the fit window. It is a curvature of the fit rather than a physical mobility, so the study keeps its sign and uses its magnitude. The quad's own third-order term is therefore far below the common-mode term at every corner.

Fitted at every point: K0, V_th and theta at the five process corners and -40, 27 and 125 C, for the three sizes, at V_DS = 1.5 V. Not fitted: channel-length modulation (it folds into K0 at this V_DS), the body effect (the quad's sources are on its bulk), the V_DS dependence, the mismatch models and the supply, which does not enter a device sweep.

## Model binning and the kit's Pclm check

ngspice chooses the model bin of a multi-finger device on its total width unless per-finger binning is asked for (`.option wnflag=1`, which the kit's own ngspice start-up file sets through its compatibility mode). Binned on total width, the quad's device (W = 5.8 um, nf = 2) is evaluated at 2.9 um fingers in the bin of a 5 um to 7 um device, the binned Pclm comes out negative, ngspice reports `Fatal: Pclm ... is not positive` and aborts the analysis, and gds falls to a quarter. Our decks therefore bin per finger. The scan below ran one device at tt 27 C, L = 5.8 um, two fingers, V_GS = V_DS = 1.13 V.

| Finger W (um) | Bin, total W | gds/W (nS/um) | Pclm check | Bin, per finger | gds/W (nS/um) | Pclm check |
| --- | --- | --- | --- | --- | --- | --- |
| 1.5 | nhv_model.37 | 13.28 | passes | nhv_model.37 | 13.28 | passes |
| 2 | nhv_model.30 | 21.11 | passes | nhv_model.37 | 13.62 | passes |
| 2.5 | nhv_model.30 | 17.03 | passes | nhv_model.37 | 13.83 | passes |
| 2.9 | nhv_model.23 | 3.37 | trips | nhv_model.37 | 13.94 | passes |
| 3.5 | nhv_model.23 | 3.35 | trips | nhv_model.30 | 11.51 | passes |
| 4 | nhv_model.16 | 8.46 | passes | nhv_model.30 | 9.48 | passes |
| 5 | nhv_model.16 | 8.46 | passes | nhv_model.30 | 6.30 | passes |
| 5.8 | nhv_model.16 | 8.46 | passes | nhv_model.23 | 7.36 | passes |

With the kit's compatibility mode instead (`set ngbehavior=hsa` in the run's `.spiceinit`, `build/bias/scan/w2.9_kit`), the 2.9 um finger uses nhv_model.37 with gds/W = 13.94 nS/um and the check passes. Every bench that simulates the quad must bin per finger too, or the quad's output conductance reads about four times low and the DC gain high.

## Drain-current phase at 10 MHz

The lag of a saturated device's drain current behind its gate is about omega (4/15) C_ox W L / g_m (design review, R3). C_ox comes from the bin's toxe (11.6 nm).

| W = L (um) | g_m at 1.13 V (uS) | Simulated (deg) | Hand (deg) | Ratio | At the 10 MHz setting, tt 27 C (deg) |
| --- | --- | --- | --- | --- | --- |
| 3 | 29.55 | -0.900 | -0.871 | 1.034 | -0.847 |
| 5.8 | 30.20 | -3.149 | -3.184 | 0.989 | -3.027 |
| 10 | 31.49 | -8.739 | -9.075 | 0.963 | -8.760 |

Over all 45 runs and devices the simulated over hand ratio lies between 0.950 and 1.047. The last column scales the hand value to g_m = gm/2 of the 10 MHz setting at that corner's capacitance, times the simulated ratio.

## The 10 MHz setting at every corner

With C = 1 pF per output (1.115 times at ss, 0.885 times at ff), gm = 2 pi 10 MHz C sets the overdrive of the quad through the fitted law. The cutoffs at the window ends are gm(VC)/(2 pi C). The ratios are taken at 400 mVpp differential (v = 0.2 V peak) with the common-mode assumptions below, and HD3 is a quarter of DIS3 for a sine. g_ac/P_diss counts the quad alone.

| Corner | T (C) | VC (V) | X (V) | Quad current (uA) | fc at 1.0 V (MHz) | fc at 1.6 V (MHz) | Ratio | HD3 (dB) | g/P at 3.0 V (S/W) | g/P at 3.6 V (S/W) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 1.110 | 0.242 | 15.3 | 5.49 | 29.43 | 5.36 | -56.8 | 1.37 | 1.14 |
| tt | 27 | 1.144 | 0.373 | 23.5 | 6.17 | 21.82 | 3.54 | -64.2 | 0.89 | 0.74 |
| tt | 125 | 1.243 | 0.620 | 38.9 | 6.07 | 15.82 | 2.61 | -73.5 | 0.54 | 0.45 |
| ss | -40 | 1.165 | 0.276 | 19.4 | 4.07 | 25.16 | 6.19 | -58.9 | 1.20 | 1.00 |
| ss | 27 | 1.217 | 0.425 | 29.9 | 4.93 | 18.71 | 3.79 | -66.3 | 0.78 | 0.65 |
| ss | 125 | 1.349 | 0.706 | 49.3 | 5.03 | 13.60 | 2.70 | -75.5 | 0.47 | 0.39 |
| ff | -40 | 1.057 | 0.210 | 11.7 | 7.31 | 34.84 | 4.76 | -54.5 | 1.58 | 1.32 |
| ff | 27 | 1.073 | 0.324 | 18.1 | 7.75 | 25.81 | 3.33 | -62.0 | 1.03 | 0.86 |
| ff | 125 | 1.139 | 0.538 | 29.9 | 7.40 | 18.63 | 2.52 | -71.2 | 0.62 | 0.52 |
| sf | -40 | 1.063 | 0.241 | 15.2 | 7.43 | 31.35 | 4.22 | -56.8 | 1.38 | 1.15 |
| sf | 27 | 1.096 | 0.371 | 23.4 | 7.45 | 23.15 | 3.11 | -64.3 | 0.89 | 0.74 |
| sf | 125 | 1.191 | 0.616 | 38.6 | 6.88 | 16.73 | 2.43 | -73.1 | 0.54 | 0.45 |
| fs | -40 | 1.157 | 0.242 | 15.3 | 3.53 | 27.50 | 7.78 | -56.7 | 1.37 | 1.14 |
| fs | 27 | 1.193 | 0.375 | 23.7 | 4.89 | 20.53 | 4.20 | -64.3 | 0.88 | 0.74 |
| fs | 125 | 1.294 | 0.625 | 39.1 | 5.26 | 14.99 | 2.85 | -72.9 | 0.54 | 0.45 |

tune_low is tightest at ff 27 C (7.75 MHz at VC = 1.0 V), tune_high at ss 125 C (13.60 MHz at 1.6 V) and tune_ratio at sf 125 C (2.43). These come from the fitted quad alone, with an ideal load and a fixed capacitance, so the ac bench on `nq_gm` must confirm them.

![Quad g_ac/P_diss over VC at three corners](bias/gac_pdiss.png)

The plot shows the quad's g_ac/P_diss at 3.3 V over VC. Dots mark the 10 MHz setting, and the tinted band left of each curve is the overdrive that the distortion constraint excludes at that corner.

## Distortion and the common-mode ripple

Each quad draws a v^2 current into each output (K v^2 / 2 at equal overdrives). gm2 is a diode for the common mode, so that current moves the output common mode, which is gm2's gate bias, and gm2 mixes it into a compressive third-order term. The plan counts one quad (v^2/(8X)), but at 1 MHz the output follows the input and gm2 draws the same current, so we count both quads. This gives A^2/(16 X^2) for a sine of peak A with nothing cancelling the ripple, which is the design review's R1 estimate. The replica leaves a share epsilon of the current and the same share of the quads' common-mode conductance, and the CMFB conductance rho gm and the capacitance (omega C = 0.2 gm at 2 MHz) shunt it, so the ripple is scaled by epsilon / |epsilon + rho + 0.2 j|. The CMFB detector's own error is not in this model. DIS3 adds the magnitudes of this term and the quad's own mobility term. Both compress at -40 C and 27 C, and at 125 C, where the fitted theta is slightly negative, the sum is a bound. The design limit is n = 1 % on both ratios at 0.2 V peak, a sine HD3 of 0.25 % (-52 dB), 12 dB inside the thd row for the terms the model leaves out.

| Feedforward error epsilon | CMFB rho = g_cm/gm | Ripple factor | Least X (V) | W/L that meets every row | Worst HD3 at W/L = 1 (dB) |
| --- | --- | --- | --- | --- | --- |
| 2 % | 1.6 | 0.012 | 0.112 to 0.121 | 0.74 to 1.29 | -60.9 (ff -40 C) |
| 5 % | 1.6 | 0.030 | 0.175 to 0.182 | 0.74 to 1.15 | -54.5 (ff -40 C) |
| 10 % | 1.6 | 0.058 | 0.243 to 0.249 | 0.74 to 0.85 | -49.2 (ff -40 C) |
| 5 % | 0.5 | 0.085 | 0.294 to 0.298 | none (0.74 needed, 0.71 allowed) | -46.1 (ff -40 C) |
| 100 % | 0 | 0.981 | 0.942 to 1.016 | none (0.74 needed, 0.23 allowed) | -25.2 (ff -40 C) |

The design case is epsilon = 5 % and rho = 1.6 (about 100 uS of CMFB per output). Its worst HD3 at W/L = 1 is -54.5 dB at ff -40 C. Without feedforward no W/L meets both the distortion limit and tune_high, which is the design review's R1 finding.

The plan's schematic probe (kit devices for the quads, replicas and mirrors, an ideal linear CMFB of 100 uS) gave a THD of -48 dB at tt -40 C. Taken as HD3, this model reaches that level at epsilon = 16.1 %, which stands for every error of the real feedforward path (replica ratio, mirror and its pole at 2 MHz) that the probe had. At that epsilon the worst HD3 at W/L = 1 is -45.5 dB at ff -40 C, inside the thd row, but n = 1 % is met only for W/L up to 0.69, below the 0.74 that tune_high needs. So the 12 dB margin holds only if the feedforward is better than the probe's, and otherwise 5.5 dB is left. The tran bench on the schematic is the judge.

## Sizes

Offset takes the pair sigmas of the plan's device table (12.5 mV um for the nfet and 18.5 mV um for the pfet), two pairs in parallel per quad, a load pair referred to the input by X/V_ov,p, and gm1 and gm2 adding at DC. The lag is the worst over the fifteen points at the 10 MHz setting.

| W = L (um) | Filter offset, 3 sigma (mV) | Worst lag (deg) | Verdict |
| --- | --- | --- | --- |
| 3 | 13.7 | 0.97 | offset over the limit |
| 5.8 | 8.5 | 3.45 | meets both |
| 10 | 6.7 | 10.00 | lag over the limit without lead capacitors |

The lag grows as W L at a fixed gm, and the 5 deg row leaves room for the loads' and the CMFB's own poles, so 5.8 um is about the largest device without lead capacitors. A 10 um device would need cross-coupled MIM lead capacitors of about the transcapacitance, (4/15) C_ox W L = 79 fF per device. The offset at 5.8 um uses most of the 10 mV row, so the loads need at least 200 um^2 each and an overdrive no smaller than the quad's.

## Not done

- The prediction beside a simulated sweep of `nq_gm` (step 4) waits for the transconductor.
- The loads, replica, cascodes and CMFB are not in the study. Their currents, headroom and poles are judged by the ac and tran benches.
- The offset estimate uses the plan's pair sigmas and a fixed load share, not a Monte Carlo of our devices.
- The two-MOS unbalanced rows of Table 4.2 at 1.0 V, 1.2 V and 1.5 V are not reproduced, as described above.
