"""Figures of the tran bench from the waveforms that benches/tran.sp writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 10)
STEP_WINDOW = (0.5, 0.05)  # fit ln|error| from 50 % down to 5 % of the step
CM_BAND = 2e-3  # V
STARTUP_BAND = 5e-3  # V
FOURIER_GAP_DB = 3.0
UNSETTLED = 1e6  # printed, in the figure's own unit, by a run that never settles
CM_STEPS = ("setting_up", "setting_down", "low_up", "low_down", "high_up", "high_down")  # VC at the setting, 1.0 V, 1.6 V
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PostError(Exception):
    pass


# FILES

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: file missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not re.fullmatch(r"\w+", name.strip()) or not NUMBER.fullmatch(value.strip()):
            raise PostError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        values[name.strip()] = float(value)
    if not values:
        raise PostError(f"{path}: empty")
    return values


def value(values, name, source):
    if name not in values:
        raise PostError(f"{source}: no value {name}")
    return values[name]


def read_waveforms(path, count):
    """Time and `count` traces from a wrdata file, which repeats the time before every trace."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: file missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count or not all(NUMBER.fullmatch(word) for word in words):
            raise PostError(f"{path}:{number}: expected {2 * count} numbers: {line.strip()!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise PostError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise PostError(f"{path}: the traces have different time points")
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(count)]


# SPECTRUM

def coherent_record(time, trace, frequency):
    """The samples of a record of whole periods, without its repeated last point."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise PostError("the record is not sampled evenly")
    periods = (time[-1] - time[0]) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise PostError(f"the record holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    periods = round(periods)
    if len(time) - 1 < 2 * periods * (max(HARMONICS) + 1):
        raise PostError(f"{len(time) - 1} samples are too few for harmonic {max(HARMONICS)}")
    return trace[:-1], periods


def amplitudes(time, trace, frequency, orders):
    """Peak amplitude of each harmonic order, from an FFT of whole periods."""
    samples, periods = coherent_record(time, trace, frequency)
    spectrum = np.fft.rfft(samples) / len(samples)
    return {order: 2 * abs(spectrum[order * periods]) for order in orders}


def distortion(time, trace, frequency):
    """THD, HD2 and HD3 in dB of the fundamental, harmonics 2 to 9."""
    found = amplitudes(time, trace, frequency, [1, *HARMONICS])
    if found[1] <= 0:
        raise PostError("the record has no fundamental")
    harmonics = math.sqrt(sum(found[order] ** 2 for order in HARMONICS))
    decibels = [20 * math.log10(max(amplitude, 1e-300) / found[1]) for amplitude in (harmonics, found[2], found[3])]
    return dict(zip(("thd_db", "hd2_db", "hd3_db"), decibels))


def fourier_thd_db(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: file missing")
    match = re.search(r"THD:\s*(\S+)\s*%", path.read_text(errors="replace"))
    if not match or not NUMBER.fullmatch(match[1]) or float(match[1]) <= 0:
        raise PostError(f"{path}: no THD from ngspice's fourier")
    return 20 * math.log10(float(match[1]) / 100)


# STEP RESPONSE

def step_time_constant(time, trace, start, final, window=STEP_WINDOW):
    """Time constant from the slope of ln|error| over the tail of a step at `start`.

    The window opens where the error first falls to window[0] of the step, so
    the undershoot of a right-half-plane zero stays out of the fit.
    """
    before = time <= start
    if not before.any():
        raise PostError("the step record starts after the step")
    height = final - trace[before][-1]
    if height == 0:
        raise PostError("the step has no height")
    error = np.abs((final - trace) / height)
    after = time > start
    opens = np.nonzero(after & (error <= window[0]))[0]
    if not len(opens):
        raise PostError(f"the step never came within {window[0]:.0%} of its final value")
    closes = np.nonzero(after & (time > time[opens[0]]) & (error <= window[1]))[0]
    if not len(closes):
        raise PostError(f"the step never came within {window[1]:.0%} of its final value")
    inside = slice(opens[0], closes[0] + 1)
    if closes[0] - opens[0] < 10:
        raise PostError(f"{closes[0] - opens[0] + 1} samples in the fit window")
    slope, _ = np.polyfit(time[inside], np.log(error[inside]), 1)
    if slope >= 0:
        raise PostError("the step error does not decay")
    return -1 / slope


# SETTLING

def settling(time, traces, targets, band, start):
    """Time from `start` after which every trace stays within `band` of its
    target, and whether it got there. A trace that ends outside the band
    gives the length of the record, with False."""
    outside = np.zeros(len(time), dtype=bool)
    for trace, target in zip(traces, targets, strict=True):
        outside |= np.abs(trace - target) > band
    outside &= time >= start
    if not outside.any():
        return 0.0, True
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return time[-1] - start, False
    return time[last + 1] - start, True


def longest(times):
    """The longest of the named settling times, as (name, seconds, settled).
    A step that never settled is longer than any that did."""
    if not times:
        raise PostError("no settling times")
    return max(times, key=lambda item: (not item[2], item[1]))


def settle_figure(seconds, settled, unit):
    return seconds / unit if settled else UNSETTLED


# FIGURES

def figures(folder):
    folder = Path(folder)
    meta = folder / "tran_meta.txt"
    values = read_values(meta)
    printed = {}

    time, (trace,) = read_waveforms(folder / "step.txt", 1)
    fc_ac = value(values, "fc_ac_hz", meta)
    if fc_ac <= 0:
        raise PostError(f"{meta}: the .ac at the setting found no cutoff")
    tau = step_time_constant(time, trace, value(values, "step_at_s", meta), value(values, "step_final_v", meta))
    fc_step = 1 / (2 * math.pi * tau)
    printed["fc_step_mhz"] = fc_step / 1e6
    printed["fc_ac_mhz"] = fc_ac / 1e6
    printed["fc_xcheck_signed_pct"] = 100 * (fc_step - fc_ac) / fc_ac
    printed["fc_xcheck_pct"] = abs(printed["fc_xcheck_signed_pct"])

    time, (differential, common) = read_waveforms(folder / "thd.txt", 2)
    tone = value(values, "tone_hz", meta)
    printed |= distortion(time, differential, tone)
    printed["cm_ripple_2mhz_mv"] = 1e3 * amplitudes(time, common, tone, [2])[2]
    printed["thd_fourier_db"] = fourier_thd_db(folder / "fourier.txt")
    gap = printed["thd_db"] - printed["thd_fourier_db"]
    if abs(gap) > FOURIER_GAP_DB:
        raise PostError(f"THD {printed['thd_db']:.2f} dB by FFT but {printed['thd_fourier_db']:.2f} dB by ngspice's fourier")

    steps = []
    for index, name in enumerate(CM_STEPS, 1):
        height = value(values, f"cm_step_{index}", meta)
        if height == 0 or (height > 0) != name.endswith("_up"):
            raise PostError(f"{meta}: cm_step_{index} = {height:g} V does not fit the {name} step")
        time, (trace,) = read_waveforms(folder / f"cm_{index}", 1)
        target = value(values, f"cm_target_{index}", meta)
        seconds, settled = settling(time, [trace], [target], CM_BAND, value(values, "cm_step_at_s", meta))
        printed[f"cm_settle_{name}_ns"] = settle_figure(seconds, settled, 1e-9)
        printed[f"cm_settled_{name}"] = int(settled)
        steps.append((name, seconds, settled))
    printed["cm_settle_ns"] = settle_figure(*longest(steps)[1:], 1e-9)

    time, (positive, negative) = read_waveforms(folder / "startup.txt", 2)
    targets = [value(values, "startup_outp_v", meta), value(values, "startup_outn_v", meta)]
    seconds, settled = settling(time, [positive, negative], targets, STARTUP_BAND, 0.0)
    printed["startup_us"] = settle_figure(seconds, settled, 1e-6)
    printed["startup_settled"] = int(settled)

    # Without a 10 MHz setting every figure was taken at the fallback VC, so
    # none may stand for a row.
    if value(values, "found", meta) != 1:
        printed = {f"fallback_{name}": number for name, number in printed.items()}
    return printed


def main(compute=figures, name="tran_post"):
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit(f"{name}: no run folder (SIGNOFF_DIR or an argument)")
    try:
        printed = compute(folder)
    except PostError as error:
        sys.exit(f"{name}: {error}")
    for figure, number in printed.items():
        print(f"{figure} = {number:.6g}")


if __name__ == "__main__":
    main()
