import argparse
import math
import os
import subprocess
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from bias import closed_form as cf  # noqa: E402
from bias import design, fit, sweep  # noqa: E402
from bias import optimum as opt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# DESIGN ASSUMPTIONS
RIPPLE = opt.CommonMode(feedforward_error=0.05, cmfb_ratio=1.6)  # 100 uS of CMFB over 63 uS of gm
RIPPLE_CASES = [
    opt.CommonMode(0.02, 1.6),
    opt.CommonMode(0.05, 1.6),
    opt.CommonMode(0.10, 1.6),
    opt.CommonMode(0.05, 0.5),
    opt.CommonMode(1.00, 0.0),
]
LOAD_AREA = 200.0  # um^2 of each PMOS load
LOAD_OVERDRIVE_RATIO = 1.0  # X over V_ov,p of the loads
OFFSET_LIMIT = 10e-3  # V, offset row
PHASE_LIMIT = 5.0  # deg, excess_phase row
PROBE_HD3_DB = -48.0  # plan's probe THD, tt -40 C, ideal 100 uS linear CMFB
THD_LIMIT_DB = -40.0  # thd row
PLOT_CORNERS = [("tt", 27), ("ss", 125), ("ff", -40)]
PLOT_SUPPLY = 3.3  # V

# THESIS CONDITIONS
THESIS_TABLE_6_THRESHOLD = 0.846  # V, implied by the 0.856 V lower bounds of Table 6.1


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ordered(runs):
    return sorted(runs, key=lambda run: (sweep.CORNERS.index(run.corner), run.temperature))


def fit_all(runs):
    fits = {}
    for run in ordered(runs):
        for name, result in run.devices.items():
            label = f"{run.corner} {run.temperature} C {name}"
            fits[(run.corner, run.temperature, name)] = (
                fit.fit_device(result, source=label),
                fit.fit_device(result, square_law=True, source=label),
            )
    return fits


def devices_of(fits, name="quad"):
    found = []
    for (corner, temperature, device_name), (full, _) in fits.items():
        if device_name == name:
            aspect = full.width / full.length
            found.append(design.Device(corner, temperature, full.k0, full.threshold, full.theta, aspect))
    return found


# SECTIONS

def threshold_for(printed, v_bias):
    """V_th at which eqn 3.10 gives the printed value, for a row that does not agree."""
    def gap(v_th):
        return cf.two_mos_unbalanced(cf.TABLE_4_1_FIXED, v_bias, v_th, cf.TABLE_4_1_SUPPLY) - float(printed)

    return brentq(gap, 0.5, 0.99)


def closed_form_section():
    rows = []
    misses = []
    for structure, phase_set, points in cf.TABLE_4_2:
        for v_bias, printed in points:
            value = cf.table_4_2_value(phase_set, v_bias)
            match = cf.agrees_with_print(value, printed)
            if not match:
                misses.append((v_bias, printed))
            rows.append([structure, f"{v_bias:g}", printed, f"{value:.4f}", "yes" if match else "no"])
    optimum = cf.four_mos_independent_optimum(2, cf.TABLE_4_1_FIXED, cf.APPENDIX_C_THRESHOLD)
    best = cf.four_mos_balanced(2, optimum.voltage, cf.TABLE_4_1_FIXED, cf.APPENDIX_C_THRESHOLD,
                                cf.TABLE_4_1_SUPPLY)
    return rows, misses, optimum.voltage, best


def thesis_optimum_section():
    problem = opt.Problem(opt.Law(0.041))
    result = opt.solve(problem)
    if not result.feasible:
        raise RuntimeError(f"Table 6.1 phase set 2 row not solved: {result.message}")
    two_mos = opt.Problem(opt.Law(0.041), structure="two_mos")
    printed = opt.evaluate(two_mos, 0.7686, 0.4352)
    solved = opt.solve(two_mos)
    floor = opt.evaluate(problem, problem.upper, problem.upper).dis3
    return result, printed, solved, floor


def phase_estimate(run_result, process):
    """Lag at the 10 MHz setting: the hand value there, scaled by the simulated over hand ratio at 1.13 V."""
    device_gm = design.target_transconductance(process) / 2.0
    hand = fit.hand_phase(run_result.toxe, run_result.device.width, run_result.device.length, device_gm)
    return hand * run_result.phase / fit.device_phase(run_result)


# PLOTS

def plot_gac_pdiss(devices, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    lookup = {(device.process, device.temp): device for device in devices}
    for (process, temperature), colour in zip(PLOT_CORNERS, ("tab:blue", "tab:red", "tab:green")):
        device = lookup[(process, temperature)]
        law = device.law()
        vc = np.linspace(device.vth + 0.05, 1.8, 200)
        ratio = [law.first(v - device.vth) / (2.0 * law.current(v - device.vth) * PLOT_SUPPLY) for v in vc]
        axis.plot(vc, ratio, color=colour, label=f"{process} {temperature} C")
        x_min = design.minimum_overdrive(device, RIPPLE).point.x1
        axis.axvspan(device.vth, device.vth + x_min, color=colour, alpha=0.08)
        setting = design.setting(device, 1.0, RIPPLE)
        axis.plot([setting.vc], [setting.gac_pdiss(PLOT_SUPPLY)], "o", color=colour)
    axis.axvspan(*design.WINDOW, color="grey", alpha=0.12, label="VC window")
    axis.set_xlabel("VC (V)")
    axis.set_ylabel("quad g_ac/P_diss (S/W)")
    axis.set_ylim(0.0, 3.0)
    axis.set_xlim(0.6, 1.8)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_fit(fits, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=110, sharex=True)
    for corner in sweep.CORNERS:
        temperatures = list(sweep.TEMPERATURES)
        theta = [fits[(corner, temperature, "quad")][0].theta for temperature in temperatures]
        threshold = [fits[(corner, temperature, "quad")][0].threshold for temperature in temperatures]
        upper.plot(temperatures, threshold, "o-", label=corner)
        lower.plot(temperatures, theta, "o-", label=corner)
    upper.set_ylabel("V_th (V)")
    lower.set_ylabel("theta (1/V)")
    lower.set_xlabel("temperature (C)")
    lower.axhline(0.0, color="black", linewidth=0.6)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.legend(ncol=5, fontsize="small")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# REPORT

def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for word in output.split():
        if word.startswith("ngspice-"):
            return word
    raise RuntimeError("ngspice -v printed no version")


def number(value, digits=3):
    return f"{value:.{digits}f}"


KIT_START_UP = "set ngbehavior=hsa\n"  # the binning line of the kit's ngspice start-up file


def write_report(path, runs, scan, fits, total_width, kit_mode, timing, workers):
    report = Path(path)
    pictures = report.parent / "bias"
    pictures.mkdir(parents=True, exist_ok=True)
    quads = devices_of(fits, "quad")
    plot_gac_pdiss(quads, pictures / "gac_pdiss.png")
    plot_fit(fits, pictures / "fit_temperature.png")

    settings = [design.setting(device, 1.0, RIPPLE) for device in quads]
    least, greatest, limiting = design.aspect_limits(quads, RIPPLE)
    x_minimum = {(device.process, device.temp): design.minimum_overdrive(device, RIPPLE) for device in quads}
    lowest = design.worst(settings, key=lambda item: item.overdrive)
    highest = design.worst(settings, key=lambda item: item.overdrive, greatest=True)
    vc_low = design.worst(settings, key=lambda item: item.vc)
    vc_high = design.worst(settings, key=lambda item: item.vc, greatest=True)
    slow_top = design.worst(settings, key=lambda item: item.fc_high)
    fast_bottom = design.worst(settings, key=lambda item: item.fc_low, greatest=True)
    narrow = design.worst(settings, key=lambda item: item.tune_ratio)
    distorting = design.worst(settings, key=lambda item: item.point.dis3, greatest=True)

    cold = next(device for device in quads if (device.process, device.temp) == ("tt", -40))
    probe_error = design.feedforward_error_for(cold, 1.0, PROBE_HD3_DB, RIPPLE.cmfb_ratio)
    probe_ripple = opt.CommonMode(probe_error, RIPPLE.cmfb_ratio)
    probe_low, probe_high, _ = design.aspect_limits(quads, probe_ripple)
    probe_worst = design.worst([design.setting(device, 1.0, probe_ripple) for device in quads],
                               key=lambda item: item.point.dis3, greatest=True)
    probe = (probe_error, probe_low, probe_high, probe_worst)

    closed_rows, closed_misses, phase_2_opt, phase_2_best = closed_form_section()
    thesis, appendix_point, appendix_solved, floor = thesis_optimum_section()

    by_run = {(run.corner, run.temperature): run for run in runs}
    lines = []
    add = lines.append

    add("# Bias study of the nq_gm input quad")
    add("")
    add("This note is written by `make bias` (`bias/study.py`) and is committed with its generator, so edit the "
        "generator rather than the note.")
    add("")
    add("The input quad of `nq_gm` is four `nfet_g5v0d10v5` devices biased in saturation with every gate at VC "
        "and driven with phase set 2. We redo the thesis's optimisation of g_ac/P_diss on our own devices, with "
        "the common-mode ripple of the filter in the distortion constraint, and use it to choose the quad's size "
        "and to check the VC window. The study keeps the present quad device.")
    add("")
    add("Every figure below comes from one run of `make bias`. It ran "
        f"{len(runs)} ngspice sweeps (five corners at -40, 27 and 125 C, three device sizes in each deck) in "
        f"`build/bias/runs/<corner>_<temp>`, {len(scan) + 1} single-device runs of the finger-width scan in "
        "`build/bias/scan` and one sweep binned on total width in `build/bias/total_width`, on "
        f"{workers} workers, with {ngspice_version()} and the sky130A models under "
        f"`$PDK_ROOT`. The sweeps took {timing['sweeps']:.1f} s and the scan {timing['scan']:.1f} s. The "
        "closed forms and the optimiser need no simulation.")
    add("")

    # PROPOSAL
    add("## Proposal")
    add("")
    quad_offset = design.filter_offset_3sigma(5.8, 5.8, LOAD_AREA, LOAD_OVERDRIVE_RATIO)
    quad_phase = min(phase_estimate(by_run[(run.corner, run.temperature)].devices["quad"], run.corner)
                     for run in runs)
    add(table(["Item", "Value", "Reason"], [
        ["Quad device", "W = L = 5.8 um, 2 fingers of 2.9 um", "offset and excess phase both inside their rows"],
        ["Aspect ratio", f"W/L = 1, inside {least:.2f} to {greatest:.2f}",
         f"tune_high at {limiting['least'][0].process} {limiting['least'][0].temp:g} C and "
         f"{'the ratios' if limiting['greatest'][1] == 'ratios' else limiting['greatest'][1]} at "
         f"{limiting['greatest'][0].process} {limiting['greatest'][0].temp:g} C bound it"],
        ["VC window", f"{design.WINDOW[0]} V to {design.WINDOW[1]} V",
         f"10 MHz setting from {vc_low.vc:.3f} V to {vc_high.vc:.3f} V"],
        ["Filter offset, 3 sigma", f"{quad_offset * 1e3:.1f} mV",
         f"limit {OFFSET_LIMIT * 1e3:.0f} mV, with {LOAD_AREA:.0f} um^2 loads at X/V_ov,p = {LOAD_OVERDRIVE_RATIO:g}"],
        ["Channel-charge lag at 10 MHz", f"{abs(quad_phase):.2f} deg at the worst corner",
         f"limit {PHASE_LIMIT:g} deg for the integrator"],
        ["MIM lead capacitors", "not needed", f"the lag reaches {PHASE_LIMIT:g} deg only at W = L = "
         f"{5.8 * math.sqrt(PHASE_LIMIT / abs(quad_phase)):.1f} um"],
        ["Model binning", "per finger in every deck", "total-width binning trips the kit's Pclm check at 2.9 um "
         "fingers and reads gds 4 times low"],
    ]))
    add("")
    add(f"At W/L = 1 the overdrive of the 10 MHz setting runs from {lowest.overdrive:.3f} V "
        f"({lowest.device.process} {lowest.device.temp:g} C) to {highest.overdrive:.3f} V "
        f"({highest.device.process} {highest.device.temp:g} C). The constrained optimum of g_ac/P_diss "
        f"allows an overdrive down to {x_minimum[(lowest.device.process, lowest.device.temp)].point.x1:.3f} V "
        f"at {lowest.device.process} {lowest.device.temp:g} C, so a W/L up to {greatest:.2f} would still meet "
        "the distortion constraint and would raise g_ac/P_diss in proportion to the smaller overdrive. We keep "
        f"W/L = 1, because the margin of tune_low at {fast_bottom.device.process} {fast_bottom.device.temp:g} C "
        f"({fast_bottom.fc_low / 1e6:.2f} MHz at VC = 1.0 V) shrinks at the same rate, and the loads, the "
        "replica and the CMFB are not in this study. The range of W/L assumes a feedforward error of "
        f"{RIPPLE.feedforward_error * 100:g} %. With the {probe[0] * 100:.0f} % that matches the plan's "
        "schematic probe, no W/L meets the distortion constraint and tune_high together, and W/L = 1 keeps "
        f"{THD_LIMIT_DB - opt.decibels(opt.sine_harmonics(probe[3].point)[1]):.1f} dB of margin to the thd row "
        "in this model.")
    add("")

    # CLOSED FORMS
    add("## Closed forms of chapter 3")
    add("")
    add("The closed forms of \"A Systematic Methodology to Improve CMOS Transconductors for Low Power and Wideband "
        "Operation\", chapter 3, are in `bias/closed_form.py`: the two-input forms (eqns 3.7, 3.10 to 3.15) and "
        "the balanced four-input forms of Table 3.2(a) and eqns 3.44 to 3.53. Table 4.1 gives V_th = 0.84 V, but "
        "the calculated column of Table 4.2 follows the 0.8 V of the program in Appendix C, so we use 0.8 V. "
        "Table 3.2 labels its rows by phasing number, so its row \"3 & 4\" is phase set 2. A value agrees when it "
        "lies within one unit of the last printed digit, because the thesis neither rounds nor truncates "
        "consistently (0.30178 is printed 0.301 and 0.17647 is printed 0.177).")
    add("")
    add(table(["Structure (Table 4.2)", "V_bias (V)", "Printed", "Eqn", "Agrees"], closed_rows))
    add("")
    add(f"The optimum of phase set 2 with V_b = 1.6 V (eqn 3.11 in Table 3.2 form) is {phase_2_opt:.4f} V with "
        f"{phase_2_best:.4f} S/W, the bold row 1.13 V and 0.301. Eqn 3.10 of the unbalanced pair is the same "
        f"function as phase set 2, yet {len(closed_misses)} of its printed rows differ from it, at "
        + ", ".join(f"{v_bias:g} V" for v_bias, _ in closed_misses) + ". No single V_th reproduces them ("
        + ", ".join(f"{threshold_for(printed, v_bias):.3f} V" for v_bias, printed in closed_misses)
        + " would be needed), so they are kept as listed misses in `bias/tests/test_closed_form.py`.")
    add("")
    add("The dependent optimum of eqn 3.14 is the stationary point of eqn 3.13, but it always leaves the pair "
        "with the smaller alpha at or below threshold, so in the square law the optimum with every device on is "
        "the edge where that pair turns on. The same holds for phase sets 1 and 2 in the dependent column of "
        "Table 3.2(a). The I_ss-constant column of Table 3.2(b) was not reproduced, because our quad current is "
        "not held constant.")
    add("")

    # CONSTRAINED OPTIMUM
    add("## Constrained optimum")
    add("")
    point = thesis.point
    add("`bias/optimum.py` maximises g_ac/P_diss with SLSQP over the two overdrives X1 and X2 of phase set 2, "
        "with the mobility-reduction coefficients of Table 5.4 to first order in theta, DIS2 and DIS3 of section "
        "5.2.1 held below n at the peak differential swing v, and the bounds 0.01 V to 2.5 V of Appendix C. It "
        "starts from 17 fixed points and keeps the best feasible result, and it reports a problem without a "
        "feasible point as infeasible.")
    add("")
    add(table(["Case", "X1 (V)", "X2 (V)", "g_ac/P_diss (S/W)", "DIS3", "Thesis"], [
        ["Phase set 2, theta = 0.041, n = 1 %, v = 1 V", number(point.x1, 4), number(point.x2, 4),
         number(point.gac_pdiss, 4), f"{point.dis3 * 100:.3f} %", "Table 6.1: 1.376 V, 0.3733"],
        ["Two-MOS, Appendix C result", "0.7686", "0.4352", number(appendix_point.gac_pdiss, 4),
         f"{appendix_point.dis3 * 100:.3f} %", "printed 0.3044"],
        ["Two-MOS, solved", number(appendix_solved.point.x1, 4), number(appendix_solved.point.x2, 4),
         number(appendix_solved.point.gac_pdiss, 4), f"{appendix_solved.point.dis3 * 100:.3f} %", ""],
    ]))
    add("")
    add(f"The solver reproduces 0.3733 S/W. Table 6.1 prints V_GS = 1.376 V, which is X + "
        f"{THESIS_TABLE_6_THRESHOLD} V ({point.x1 + THESIS_TABLE_6_THRESHOLD:.4f} V). The lower bound X = 0.01 V "
        f"appears as 0.856 V in eight rows of that table, so chapter 6 converts with V_th = "
        f"{THESIS_TABLE_6_THRESHOLD} V, not the 0.8 V of its program. The point printed under Appendix C meets "
        "both ratios but is not the optimum of the stated problem, because the balanced point reaches 0.3733. "
        f"The least DIS3 inside the bounds is {floor * 100:.3f} %, so a limit below it is infeasible, and the tests "
        "hold both sides of that edge.")
    add("")

    # DEVICE FIT
    add("## Device fit")
    add("")
    add("`bias/sweep.py` runs `sim/bias/device.sp` once per corner and temperature, one ngspice thread per run "
        "and one folder per run. Each deck sweeps V_GS from 0.4 V to 2.2 V at V_DS = 1.5 V for three devices with "
        "W = L and two fingers (3 um, 5.8 um and 10 um), then solves the operating point and an .ac at 10 MHz "
        "with V_GS = V_DS = 1.13 V. `bias/fit.py` fits I_D = K0 X^2 / (1 + theta X) with X = V_GS - V_th on "
        f"relative residuals over {fit.OVERDRIVE[0]} V to {fit.OVERDRIVE[1]} V of overdrive, which covers every "
        "10 MHz setting and both window ends. The point set follows the fitted V_th until it settles. "
        "mu C_ox is 2 K0 L / W.")
    add("")
    rows = []
    for run in ordered(runs):
        full, square = fits[(run.corner, run.temperature, "quad")]
        rows.append([run.corner, f"{run.temperature:g}", f"{full.k0 * 1e6:.2f}", f"{full.mobility_cox * 1e6:.1f}",
                     number(full.threshold, 4), f"{full.theta:+.4f}", f"{full.rms * 100:.2f}",
                     number(square.threshold, 4), f"{square.mobility_cox * 1e6:.1f}"])
    add(table(["Corner", "T (C)", "K0 (uA/V^2)", "mu C_ox (uA/V^2)", "V_th (V)", "theta (1/V)", "rms (%)",
               "Square-law V_th (V)", "Square-law mu C_ox (uA/V^2)"], rows))
    add("")
    add("![Fitted V_th and theta of the quad device over temperature](bias/fit_temperature.png)")
    add("")
    summary = []
    for name in ("small", "large"):
        values = [fits[key][0] for key in fits if key[2] == name]
        summary.append([name, f"{values[0].width:g}",
                        f"{min(v.threshold for v in values):.3f} to {max(v.threshold for v in values):.3f}",
                        f"{min(v.mobility_cox for v in values) * 1e6:.0f} to {max(v.mobility_cox for v in values) * 1e6:.0f}",
                        f"{min(v.theta for v in values):+.3f} to {max(v.theta for v in values):+.3f}",
                        f"{max(v.rms for v in values) * 100:.2f}"])
    add(table(["Device", "W = L (um)", "V_th (V)", "mu C_ox (uA/V^2)", "theta (1/V)", "Worst rms (%)"], summary))
    add("")
    tt_square = fits[("tt", 27, "quad")][1]
    total_square = fit.fit_device(total_width.devices["quad"], square_law=True, source="tt 27 C total width")
    add(f"The square-law fit at tt 27 C gives V_th = {tt_square.threshold:.3f} V and mu C_ox = "
        f"{tt_square.mobility_cox * 1e6:.1f} uA/V^2, against 0.77 V and 88 uA/V^2 in the plan's device table. "
        "The same deck binned on total width (`build/bias/total_width/tt_27`) gives "
        f"{total_square.threshold:.3f} V and {total_square.mobility_cox * 1e6:.1f} uA/V^2, so most of the "
        "difference is the binning described below.")
    add("")
    add("Theta is small in this 5 V device. It is about +0.04 1/V at -40 C, +0.03 1/V at 27 C and slightly "
        "negative at 125 C, where the device is a little steeper than the square law over the window, and its "
        "value moves by about 0.02 1/V with the fit window. It is a curvature of the fit rather than a physical "
        "mobility, so the study keeps its sign and uses its magnitude. The quad's own third-order term is "
        "therefore far below the common-mode term at every corner.")
    add("")
    add("Fitted at every point: K0, V_th and theta at the five process corners and -40, 27 and 125 C, for the "
        "three sizes, at V_DS = 1.5 V. Not fitted: channel-length modulation (it folds into K0 at this V_DS), the "
        "body effect (the quad's sources are on its bulk), the V_DS dependence, the mismatch models and the "
        "supply, which does not enter a device sweep.")
    add("")

    # BINNING
    add("## Model binning and the kit's Pclm check")
    add("")
    add("ngspice chooses the model bin of a multi-finger device on its total width unless per-finger binning is "
        "asked for (`.option wnflag=1`, which the kit's own ngspice start-up file sets through its "
        "compatibility mode). Binned on total width, the quad's device (W = 5.8 um, nf = 2) is evaluated at "
        "2.9 um fingers in the bin of a 5 um to 7 um device, the binned Pclm comes out negative, ngspice "
        "reports `Fatal: Pclm ... is not positive` and aborts the analysis, and gds falls to a quarter. Our "
        "decks therefore bin per finger. The scan below ran one device at tt 27 C, L = 5.8 um, two fingers, "
        "V_GS = V_DS = 1.13 V.")
    add("")
    rows = []
    pairs = {}
    for check in scan:
        pairs.setdefault(check.finger_width, {})[check.finger_binning] = check
    for width in sorted(pairs):
        total, finger = pairs[width][False], pairs[width][True]
        rows.append([f"{width:g}", total.model, f"{total.gds_per_width * 1e9:.2f}",
                     "trips" if total.checks else "passes", finger.model, f"{finger.gds_per_width * 1e9:.2f}",
                     "trips" if finger.checks else "passes"])
    add(table(["Finger W (um)", "Bin, total W", "gds/W (nS/um)", "Pclm check", "Bin, per finger",
               "gds/W (nS/um)", "Pclm check"], rows))
    add("")
    add(f"With the kit's compatibility mode instead (`{KIT_START_UP.strip()}` in the run's `.spiceinit`, "
        "`build/bias/scan/w2.9_kit`), the 2.9 um finger uses "
        f"{kit_mode.model} with gds/W = {kit_mode.gds_per_width * 1e9:.2f} nS/um and the check "
        f"{'trips' if kit_mode.checks else 'passes'}. Every bench that simulates the quad must bin per finger "
        "too, or the quad's output conductance reads about four times low and the DC gain high.")
    add("")

    # PHASE
    add("## Drain-current phase at 10 MHz")
    add("")
    add("The lag of a saturated device's drain current behind its gate is about omega (4/15) C_ox W L / g_m "
        "(design review, R3). C_ox comes from the bin's toxe (11.6 nm).")
    add("")
    tt = by_run[("tt", 27)]
    rows = []
    for name in ("small", "quad", "large"):
        result = tt.devices[name]
        rows.append([f"{result.device.width:g}", f"{result.gm * 1e6:.2f}", f"{result.phase:.3f}",
                     f"{fit.device_phase(result):.3f}", f"{result.phase / fit.device_phase(result):.3f}",
                     f"{phase_estimate(result, 'tt'):.3f}"])
    add(table(["W = L (um)", "g_m at 1.13 V (uS)", "Simulated (deg)", "Hand (deg)", "Ratio",
               "At the 10 MHz setting, tt 27 C (deg)"], rows))
    add("")
    ratios = [result.phase / fit.device_phase(result) for run in runs for result in run.devices.values()]
    add(f"Over all {len(ratios)} runs and devices the simulated over hand ratio lies between {min(ratios):.3f} and "
        f"{max(ratios):.3f}. The last column scales the hand value to g_m = gm/2 of the 10 MHz setting at that "
        "corner's capacitance, times the simulated ratio.")
    add("")

    # SETTING
    add("## The 10 MHz setting at every corner")
    add("")
    add(f"With C = {design.CAPACITANCE * 1e12:g} pF per output ({design.CAP_FACTOR['ss']:g} times at ss, "
        f"{design.CAP_FACTOR['ff']:g} times at ff), gm = 2 pi 10 MHz C sets the overdrive of the quad through the "
        "fitted law. The cutoffs at the window ends are gm(VC)/(2 pi C). The ratios are taken at 400 mVpp "
        f"differential (v = {design.SWING} V peak) with the common-mode assumptions below, and HD3 is a quarter "
        "of DIS3 for a sine. g_ac/P_diss counts the quad alone.")
    add("")
    rows = []
    for item in settings:
        hd2, hd3 = opt.sine_harmonics(item.point)
        rows.append([item.device.process, f"{item.device.temp:g}", number(item.vc), number(item.overdrive),
                     f"{item.quad_current * 1e6:.1f}", f"{item.fc_low / 1e6:.2f}", f"{item.fc_high / 1e6:.2f}",
                     f"{item.tune_ratio:.2f}", f"{opt.decibels(hd3):.1f}",
                     f"{item.gac_pdiss(3.0):.2f}", f"{item.gac_pdiss(3.6):.2f}"])
    add(table(["Corner", "T (C)", "VC (V)", "X (V)", "Quad current (uA)", "fc at 1.0 V (MHz)",
               "fc at 1.6 V (MHz)", "Ratio", "HD3 (dB)", "g/P at 3.0 V (S/W)", "g/P at 3.6 V (S/W)"], rows))
    add("")
    add(f"tune_low is tightest at {fast_bottom.device.process} {fast_bottom.device.temp:g} C "
        f"({fast_bottom.fc_low / 1e6:.2f} MHz at VC = 1.0 V), tune_high at {slow_top.device.process} "
        f"{slow_top.device.temp:g} C ({slow_top.fc_high / 1e6:.2f} MHz at 1.6 V) and tune_ratio at "
        f"{narrow.device.process} {narrow.device.temp:g} C ({narrow.tune_ratio:.2f}). These come from the fitted "
        "quad alone, with an ideal load and a fixed capacitance, so the ac bench on `nq_gm` must confirm them.")
    add("")
    add("![Quad g_ac/P_diss over VC at three corners](bias/gac_pdiss.png)")
    add("")
    add(f"The plot shows the quad's g_ac/P_diss at {PLOT_SUPPLY} V over VC. Dots mark the 10 MHz setting, and the "
        "tinted band left of each curve is the overdrive that the distortion constraint excludes at that corner.")
    add("")

    # DISTORTION
    add("## Distortion and the common-mode ripple")
    add("")
    add("Each quad draws a v^2 current into each output (K v^2 / 2 at equal overdrives). gm2 is a diode for the "
        "common mode, so that current moves the output common mode, which is gm2's gate bias, and gm2 mixes it "
        "into a compressive third-order term. The plan counts one quad (v^2/(8X)), but at 1 MHz the output "
        "follows the input and gm2 draws the same current, so we count both quads. This gives A^2/(16 X^2) "
        "for a sine of peak A with nothing cancelling the ripple, which is the design review's R1 estimate. "
        "The replica leaves a share epsilon of the current and the same share of the quads' common-mode "
        "conductance, and the CMFB conductance rho gm and the capacitance (omega C = 0.2 gm at 2 MHz) shunt "
        "it, so the ripple is scaled by epsilon / |epsilon + rho + 0.2 j|. The CMFB detector's own error is "
        "not in this model. DIS3 adds the magnitudes of this term and the quad's own mobility term. Both "
        "compress at -40 C and 27 C, and at 125 C, where the fitted theta is slightly negative, the sum is a "
        f"bound. The design limit is n = {design.LIMIT * 100:g} % on both ratios at {design.SWING} V peak, "
        "a sine HD3 of 0.25 % (-52 dB), 12 dB inside the thd row for the terms the model leaves out.")
    add("")
    rows = []
    for ripple in RIPPLE_CASES:
        low, high, _ = design.aspect_limits(quads, ripple)
        x_values = [design.minimum_overdrive(device, ripple).point.x1 for device in quads]
        worst_setting = design.worst([design.setting(device, 1.0, ripple) for device in quads],
                                     key=lambda item: item.point.dis3, greatest=True)
        hd3 = opt.sine_harmonics(worst_setting.point)[1]
        rows.append([f"{ripple.feedforward_error * 100:g} %", f"{ripple.cmfb_ratio:g}",
                     f"{ripple.residual():.3f}", f"{min(x_values):.3f} to {max(x_values):.3f}",
                     f"{low:.2f} to {high:.2f}" if high >= low else f"none ({low:.2f} needed, {high:.2f} allowed)",
                     f"{opt.decibels(hd3):.1f} ({worst_setting.device.process} {worst_setting.device.temp:g} C)"])
    add(table(["Feedforward error epsilon", "CMFB rho = g_cm/gm", "Ripple factor", "Least X (V)",
               "W/L that meets every row", "Worst HD3 at W/L = 1 (dB)"], rows))
    add("")
    add(f"The design case is epsilon = {RIPPLE.feedforward_error * 100:g} % and rho = {RIPPLE.cmfb_ratio:g} "
        f"(about 100 uS of CMFB per output). Its worst HD3 at W/L = 1 is "
        f"{opt.decibels(opt.sine_harmonics(distorting.point)[1]):.1f} dB at {distorting.device.process} "
        f"{distorting.device.temp:g} C. Without feedforward no W/L meets both the distortion limit and "
        "tune_high, which is the design review's R1 finding.")
    add("")
    probe_error, probe_low, probe_high, probe_worst = probe
    probe_hd3 = opt.decibels(opt.sine_harmonics(probe_worst.point)[1])
    add(f"The plan's schematic probe (kit devices for the quads, replicas and mirrors, an ideal linear CMFB of "
        f"100 uS) gave a THD of {PROBE_HD3_DB:g} dB at tt -40 C. Taken as HD3, this model reaches that level at "
        f"epsilon = {probe_error * 100:.1f} %, which stands for every "
        "error of the real feedforward path (replica ratio, mirror and its pole at 2 MHz) that the probe had. At "
        f"that epsilon the worst HD3 at W/L = 1 is {probe_hd3:.1f} "
        f"dB at {probe_worst.device.process} {probe_worst.device.temp:g} C, inside the thd row, but n = "
        f"{design.LIMIT * 100:g} % is met only for W/L up to {probe_high:.2f}, below the {probe_low:.2f} that "
        "tune_high needs. So the 12 dB margin holds only if the feedforward is better than the probe's, and "
        f"otherwise {THD_LIMIT_DB - probe_hd3:.1f} dB is left. The tran bench on the schematic is the judge.")
    add("")

    # SIZES
    add("## Sizes")
    add("")
    add("Offset takes the pair sigmas of the plan's device table (12.5 mV um for the nfet and 18.5 mV um for the "
        "pfet), two pairs in parallel per quad, a load pair referred to the input by X/V_ov,p, and gm1 and gm2 "
        "adding at DC. The lag is the worst over the fifteen points at the 10 MHz setting.")
    add("")
    rows = []
    for name in ("small", "quad", "large"):
        result = tt.devices[name]
        size = result.device.width
        offset = design.filter_offset_3sigma(size, size, LOAD_AREA, LOAD_OVERDRIVE_RATIO)
        lag = min(phase_estimate(by_run[(run.corner, run.temperature)].devices[name], run.corner) for run in runs)
        verdict = []
        if offset > OFFSET_LIMIT:
            verdict.append("offset over the limit")
        if abs(lag) > PHASE_LIMIT:
            verdict.append("lag over the limit without lead capacitors")
        rows.append([f"{size:g}", f"{offset * 1e3:.1f}", f"{abs(lag):.2f}", "; ".join(verdict) or "meets both"])
    add(table(["W = L (um)", "Filter offset, 3 sigma (mV)", "Worst lag (deg)", "Verdict"], rows))
    add("")
    add("The lag grows as W L at a fixed gm, and the 5 deg row leaves room for the loads' and the CMFB's own "
        "poles, so 5.8 um is about the largest device without lead capacitors. A 10 um device would need "
        "cross-coupled MIM lead capacitors of about the transcapacitance, (4/15) C_ox W L = "
        f"{4 / 15 * fit.oxide_capacitance(11.6e-9) * 100e-12 * 1e15:.0f} fF per device. The offset at 5.8 um "
        "uses most of the 10 mV row, so the loads need at least 200 um^2 each and an overdrive no smaller than "
        "the quad's.")
    add("")

    # NOT DONE
    add("## Not done")
    add("")
    add("- The prediction beside a simulated sweep of `nq_gm` (step 4) waits for the transconductor.")
    add("- The loads, replica, cascodes and CMFB are not in the study. Their currents, headroom and poles are "
        "judged by the ac and tran benches.")
    add("- The offset estimate uses the plan's pair sigmas and a fixed load share, not a Monte Carlo of our "
        "devices.")
    add("- The two-MOS unbalanced rows of Table 4.2 at 1.0 V, 1.2 V and 1.5 V are not reproduced, as described "
        "above.")
    add("")
    report.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Run the bias study and write its report.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "bias", help="folder for the run folders")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "bias_study.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args()

    timing = {}
    start = time.monotonic()
    runs = sweep.run_all(arguments.runs / "runs", arguments.workers)
    timing["sweeps"] = time.monotonic() - start
    sweep.write_summary(runs, arguments.runs / "runs")

    start = time.monotonic()
    scan = []
    for finger_binning in (False, True):
        scan += sweep.scan_finger_widths(arguments.runs / "scan", workers=arguments.workers,
                                         finger_binning=finger_binning)
    timing["scan"] = time.monotonic() - start

    kit_mode = sweep.check_size(2.9, 5.8, 2, arguments.runs / "scan" / "w2.9_kit", start_up=KIT_START_UP)
    total_width = sweep.run_corner("tt", 27, arguments.runs / "total_width" / "tt_27", finger_binning=False)

    fits = fit_all(runs)
    write_report(arguments.report, runs, scan, fits, total_width, kit_mode, timing, arguments.workers)
    print(f"{len(runs)} sweeps in {timing['sweeps']:.1f} s, {len(scan)} scan runs in {timing['scan']:.1f} s; "
          f"report in {arguments.report}")


if __name__ == "__main__":
    main()
