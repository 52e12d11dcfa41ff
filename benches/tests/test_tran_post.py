import math

import numpy as np
import pytest

import harness
import tran_post
from harness import BenchError
from tran_post import PostError

TONE = 1e6
STEP_AT = 10e-9
CM_AT = 20e-9
FC = 10e6
TAU = 1 / (2 * math.pi * FC)  # 15.915 ns
CM_NAMES = ("setting_up", "setting_down", "low_up", "low_down", "high_up", "high_down")
CM_SETTLES = (120e-9, 160e-9, 250e-9, 270e-9, 80e-9, 60e-9)  # in the order of CM_NAMES
CM_ENDS = (100e-9, 200e-9, 300e-9, 900e-9, 500e-9, 600e-9)  # each trace inside the band from here on


def write_waveforms(path, time, *traces):
    """As ngspice's wrdata writes them: the time before every trace."""
    columns = [column for trace in traces for column in (time, trace)]
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in zip(*columns)))
    return path


def tone_record(hd2, hd3, periods=2.0, step=0.5e-9, amplitude=0.2):
    count = round(periods / TONE / step)
    time = 1e-6 + step * np.arange(count + 1)
    phase = 2 * np.pi * TONE * time
    trace = amplitude * (np.sin(phase) + hd2 * np.sin(2 * phase + 0.3) + hd3 * np.sin(3 * phase - 1.1))
    return time, trace


def step_record(tau=TAU, undershoot=0.0, final=0.049, end=260e-9):
    time = np.arange(0, end + 1e-13, 0.1e-9)
    elapsed = np.clip(time - STEP_AT, 0, None)
    trace = np.where(time > STEP_AT, final * (1 - (1 + undershoot) * np.exp(-elapsed / tau)), 0.0)
    return time, trace


# SPECTRUM
# HD2 at -46 dB (0.005012) beside an HD3 that puts THD 0.1 dB either side of
# -40 dB: sqrt(0.010116^2 - 0.005012^2) = 0.008787 and
# sqrt(0.009886^2 - 0.005012^2) = 0.008521.

@pytest.mark.parametrize("thd_db", [-39.9, -40.1])
def test_tone_either_side_of_the_limit(thd_db):
    hd2 = 10 ** (-46 / 20)
    hd3 = math.sqrt(10 ** (thd_db / 10) - hd2**2)
    time, trace = tone_record(hd2, hd3)

    found = tran_post.distortion(time, trace, TONE)

    assert found["thd_db"] == pytest.approx(thd_db, abs=1e-3)
    assert found["hd2_db"] == pytest.approx(-46, abs=1e-3)
    assert found["hd3_db"] == pytest.approx(20 * math.log10(hd3), abs=1e-3)
    assert (found["thd_db"] > -40) == (thd_db > -40)


def test_fundamental_amplitude_and_second_harmonic_of_common_mode():
    time = 1e-6 + 0.5e-9 * np.arange(4001)
    trace = 1.2 + 1.5e-3 * np.cos(2 * np.pi * 2 * TONE * time)

    assert tran_post.amplitudes(time, trace, TONE, [2])[2] == pytest.approx(1.5e-3, rel=1e-6)


def test_record_of_partial_periods_is_refused():
    time, trace = tone_record(0.01, 0.01, periods=2.1)

    with pytest.raises(PostError, match="not a whole number"):
        tran_post.distortion(time, trace, TONE)


def test_uneven_record_is_refused():
    time, trace = tone_record(0.01, 0.01)
    time[1000] += 0.1e-9

    with pytest.raises(PostError, match="not sampled evenly"):
        tran_post.distortion(time, trace, TONE)


def test_record_too_coarse_for_ninth_harmonic_is_refused():
    time, trace = tone_record(0.01, 0.01, step=100e-9)

    with pytest.raises(PostError, match="too few"):
        tran_post.distortion(time, trace, TONE)


# STEP RESPONSE

def test_exponential_step():
    time, trace = step_record()

    tau = tran_post.step_time_constant(time, trace, STEP_AT, 0.049)

    assert tau == pytest.approx(TAU, rel=1e-3)
    assert 1 / (2 * math.pi * tau) == pytest.approx(FC, rel=1e-3)


# With an undershoot of 20 % of the step, 1 - 1.2 exp(-t/tau) crosses 63.2 %
# at t = tau ln(1.2/0.368) = 1.182 tau, so a crossing would read fc 15 % low.
def test_step_with_undershoot():
    time, trace = step_record(undershoot=0.2)
    crossing = time[np.argmax(trace >= (1 - math.exp(-1)) * 0.049)] - STEP_AT

    tau = tran_post.step_time_constant(time, trace, STEP_AT, 0.049)

    assert trace.min() < -0.18 * 0.049
    assert crossing == pytest.approx(1.182 * TAU, rel=0.01)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_negative_step():
    time, trace = step_record(final=-0.049)

    assert tran_post.step_time_constant(time, trace, STEP_AT, -0.049) == pytest.approx(TAU, rel=1e-3)


def test_step_short_of_its_tail_is_refused():
    time, trace = step_record(end=50e-9)

    with pytest.raises(PostError, match="5%"):
        tran_post.step_time_constant(time, trace, STEP_AT, 0.049)


def test_step_without_height_is_refused():
    time, trace = step_record()

    with pytest.raises(PostError, match="no height"):
        tran_post.step_time_constant(time, trace, STEP_AT, 0.0)


# SETTLING

def settle_record(levels, end=1000e-9, step=0.5e-9):
    """A trace at each (start time, offset from the target) until the next."""
    time = np.arange(0, end + 1e-13, step)
    trace = np.zeros_like(time)
    for start, offset in levels:
        trace[time >= start - 1e-13] = offset
    return time, trace


def test_trace_that_enters_and_leaves_the_band():
    time, trace = settle_record([(0, 10e-3), (100e-9, 1e-3), (200e-9, 3e-3), (300e-9, 0.5e-3)])

    seconds, settled = tran_post.settling(time, [trace], [0.0], 2e-3, CM_AT)

    assert seconds == pytest.approx(280e-9)
    assert settled


def test_trace_that_never_enters_the_band():
    time, trace = settle_record([(0, 10e-3), (100e-9, 3e-3)])

    seconds, settled = tran_post.settling(time, [trace], [0.0], 2e-3, CM_AT)

    assert seconds == pytest.approx(980e-9)
    assert not settled


@pytest.mark.parametrize("offset, settled", [(2.01e-3, False), (1.99e-3, True)])
def test_band_edge(offset, settled):
    time, trace = settle_record([(0, 10e-3), (100e-9, offset)])

    assert tran_post.settling(time, [trace + 1.2], [1.2], 2e-3, CM_AT)[1] == settled


def test_trace_inside_the_band_throughout():
    time, trace = settle_record([(0, 1e-3)])

    assert tran_post.settling(time, [trace], [0.0], 2e-3, CM_AT) == (0.0, True)


@pytest.mark.parametrize("late", [0, 1])
def test_later_of_two_outputs(late):
    time, early_trace = settle_record([(0, 10e-3), (1e-6 / 4, 0)], end=4e-6)
    _, late_trace = settle_record([(0, 10e-3), (3e-6, 0)], end=4e-6)
    traces = [early_trace, late_trace] if late else [late_trace, early_trace]

    assert tran_post.settling(time, traces, [0.0, 0.0], 5e-3, 0.0) == (pytest.approx(3e-6), True)


@pytest.mark.parametrize("ends", [CM_ENDS, CM_ENDS[::-1]])
def test_latest_of_six_traces(ends):
    time = settle_record([])[0]
    traces = [settle_record([(0, 10e-3), (end, 0)])[1] for end in ends]

    assert tran_post.settling(time, traces, [0.0] * 6, 2e-3, CM_AT) == (pytest.approx(880e-9), True)


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("slowest", CM_NAMES)
def test_longest_of_six_common_mode_steps(slowest, order):
    steps = [(name, 250e-9 if name == slowest else (100 + 10 * index) * 1e-9, True) for index, name in enumerate(CM_NAMES)]
    if order == "reversed":
        steps.reverse()

    assert tran_post.longest(steps) == (slowest, 250e-9, True)


# An unsettled step reports its shorter record length, but still counts as the
# longest.
@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_unsettled_step_is_longest(order):
    steps = [("low_up", 250e-9, True), ("low_down", 200e-9, False), ("high_down", 280e-9, True)]

    assert tran_post.longest([steps[index] for index in order]) == ("low_down", 200e-9, False)


# FILES

def test_missing_waveform_file(tmp_path):
    with pytest.raises(PostError, match="file missing"):
        tran_post.read_waveforms(tmp_path / "step.txt", 1)


def test_empty_waveform_file(tmp_path):
    (tmp_path / "step.txt").write_text("")

    with pytest.raises(PostError, match="0 samples"):
        tran_post.read_waveforms(tmp_path / "step.txt", 1)


@pytest.mark.parametrize("line", [" 1.0e-9 abc \n", " 1.0e-9 2.0 3.0 \n", " 1.0e-9 nan \n"])
def test_garbled_waveform_file(tmp_path, line):
    path = write_waveforms(tmp_path / "step.txt", np.array([0.0, 0.5e-9]), np.array([0.0, 1.0]))
    path.write_text(path.read_text() + line)

    with pytest.raises(PostError, match=r"step.txt:3: expected 2 numbers"):
        tran_post.read_waveforms(path, 1)


def test_traces_on_different_time_points(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text(" 0 1 0 2 \n 1e-9 1 2e-9 2 \n")

    with pytest.raises(PostError, match="different time points"):
        tran_post.read_waveforms(path, 2)


@pytest.mark.parametrize("text, refusal", [("", "empty"), ("found = 1\nfc_ac_hz = ten\n", ":2: not 'name = number'"), ("found 1\n", ":1: not")])
def test_garbled_values(tmp_path, text, refusal):
    (tmp_path / "tran_meta.txt").write_text(text)

    with pytest.raises(PostError, match=refusal):
        tran_post.read_values(tmp_path / "tran_meta.txt")


# WHOLE RUN FOLDER

def run_folder(folder, fc_step=FC, found=1, fourier_db=None, cm_settles=CM_SETTLES, cm_tail=0.5e-3, startup_tail=1e-3,
               changed=None):
    hd2, hd3 = 1e-3, 2e-3
    thd_db = 20 * math.log10(math.hypot(hd2, hd3))  # -53.0 dB
    folder.mkdir(exist_ok=True)
    values = {"found": found, "vc_v": 1.18, "fc_ac_hz": FC, "step_final_v": 0.049, "step_at_s": STEP_AT,
              "tone_hz": TONE, "cm_step_at_s": CM_AT, "startup_outp_v": 1.19, "startup_outn_v": 1.18}
    for index, vc in enumerate((1.18, 1.18, 1.0, 1.0, 1.6, 1.6), 1):
        values |= {f"cm_vc_{index}": vc, f"cm_step_{index}": 0.05 if index % 2 else -0.05, f"cm_target_{index}": 1.2}
    values |= changed or {}
    values = {name: number for name, number in values.items() if number is not None}
    (folder / "tran_meta.txt").write_text("".join(f"{name} = {number}\n" for name, number in values.items()))

    write_waveforms(folder / "step.txt", *step_record(tau=1 / (2 * math.pi * fc_step), undershoot=0.1))
    time, trace = tone_record(hd2, hd3)
    write_waveforms(folder / "thd.txt", time, trace, 1.2 + 1e-3 * np.sin(4 * np.pi * TONE * time))
    percent = 100 * 10 ** ((thd_db if fourier_db is None else fourier_db) / 20)
    (folder / "fourier.txt").write_text(f"Fourier analysis for vd:\n  No. Harmonics: 10, THD: {percent:g} %, Gridsize: 2000\n")
    for index, settle in enumerate(cm_settles, 1):
        time, trace = settle_record([(0, 10e-3), (CM_AT + settle, cm_tail)], end=1.02e-6)
        write_waveforms(folder / f"cm_{index}", time, trace + 1.2)
    time, trace = settle_record([(0, -1.19), (0.9e-6, startup_tail)], end=40e-6, step=10e-9)
    write_waveforms(folder / "startup.txt", time, trace + 1.19, trace + 1.18)
    return folder


@pytest.mark.parametrize("fc_step, signed", [(10.3e6, 3.0), (9.7e6, -3.0)])
def test_figures_of_a_run(tmp_path, fc_step, signed):
    printed = tran_post.figures(run_folder(tmp_path / "run", fc_step=fc_step))

    assert printed["fc_step_mhz"] == pytest.approx(fc_step / 1e6, rel=1e-3)
    assert printed["fc_xcheck_signed_pct"] == pytest.approx(signed, abs=0.05)
    assert printed["fc_xcheck_pct"] == pytest.approx(3.0, abs=0.05)
    assert printed["thd_db"] == pytest.approx(-53.01, abs=0.01)
    assert printed["thd_fourier_db"] == pytest.approx(-53.01, abs=0.01)
    assert printed["cm_ripple_2mhz_mv"] == pytest.approx(1.0, rel=1e-6)
    assert printed["cm_settle_ns"] == pytest.approx(270, abs=0.01)
    assert printed["startup_us"] == pytest.approx(0.9, abs=1e-3)
    assert printed["startup_settled"] == 1


@pytest.mark.parametrize("settles", [CM_SETTLES, CM_SETTLES[::-1]])
def test_six_common_mode_steps_of_a_run(tmp_path, settles):
    printed = tran_post.figures(run_folder(tmp_path / "run", cm_settles=settles))

    for name, seconds in zip(CM_NAMES, settles):
        assert printed[f"cm_settle_{name}_ns"] == pytest.approx(1e9 * seconds, abs=0.01), name
        assert printed[f"cm_settled_{name}"] == 1, name
    assert printed["cm_settle_ns"] == pytest.approx(270, abs=0.01)


# Only the slowest step stays outside the band.
@pytest.mark.parametrize("settles", [CM_SETTLES, CM_SETTLES[::-1]])
def test_one_unsettled_step_fails_the_figure(tmp_path, settles):
    folder = run_folder(tmp_path / "run", cm_settles=settles)
    slowest = settles.index(max(settles)) + 1
    time, trace = settle_record([(0, 10e-3), (CM_AT + 50e-9, 3e-3)], end=1.02e-6)
    write_waveforms(folder / f"cm_{slowest}", time, trace + 1.2)

    printed = tran_post.figures(folder)

    assert printed["cm_settle_ns"] == 1e6
    assert [printed[f"cm_settled_{name}"] for name in CM_NAMES] == [int(index != slowest) for index in range(1, 7)]


def test_unsettled_runs_print_a_failing_figure(tmp_path):
    printed = tran_post.figures(run_folder(tmp_path / "run", cm_tail=3e-3, startup_tail=6e-3))

    assert printed["cm_settle_ns"] == 1e6
    assert [printed[f"cm_settled_{name}"] for name in CM_NAMES] == [0] * 6
    assert printed["startup_us"] == 1e6
    assert printed["startup_settled"] == 0


def test_fallback_prints_no_row_figure(tmp_path):
    printed = tran_post.figures(run_folder(tmp_path / "run", found=0))

    assert "thd_db" not in printed
    assert printed["fallback_thd_db"] == pytest.approx(-53.01, abs=0.01)


@pytest.mark.parametrize("fourier_db", [-49.9, -56.1])
def test_fft_against_fourier(tmp_path, fourier_db):
    with pytest.raises(PostError, match="ngspice's fourier"):
        tran_post.figures(run_folder(tmp_path / "run", fourier_db=fourier_db))


@pytest.mark.parametrize("name", ["tran_meta.txt", "step.txt", "thd.txt", "fourier.txt", *(f"cm_{index}" for index in range(1, 7)),
                                  "startup.txt"])
def test_run_without_a_file_fails(tmp_path, name):
    folder = run_folder(tmp_path / "run")
    (folder / name).unlink()

    with pytest.raises(BenchError, match=f"{name}: file missing"):
        harness.post(folder)


@pytest.mark.parametrize("name", [f"cm_{kind}_{index}" for kind in ("target", "step") for index in range(1, 7)] + ["cm_step_at_s"])
def test_run_without_a_value_fails(tmp_path, name):
    folder = run_folder(tmp_path / "run", changed={name: None})

    with pytest.raises(PostError, match=f"no value {name}$"):
        tran_post.figures(folder)


@pytest.mark.parametrize("changed", [{"cm_step_3": -0.05}, {"cm_step_4": 0.05}, {"cm_step_6": 0.0}])
def test_step_in_the_wrong_direction_fails(tmp_path, changed):
    folder = run_folder(tmp_path / "run", changed=changed)

    with pytest.raises(PostError, match="does not fit"):
        tran_post.figures(folder)


def test_run_prints_figures(tmp_path):
    folder = run_folder(tmp_path / "run")

    printed = harness.post(folder)

    assert "thd_db = -53.01" in printed
    assert "cm_settle_ns = 270" in printed
    assert "cm_settle_low_down_ns = 270" in printed
