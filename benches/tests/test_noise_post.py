import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.signal import lfilter

import noise_post
from harness import ROOT
from tran_post import PostError

POST = ROOT / "benches" / "noise_post.py"
GRID = 10e-9  # s, trnoise grid and sample step
LENGTH = 200e-6  # s
POLE = 10e6  # Hz
GAIN = 0.98
WHITE = (60e-9) ** 2  # V^2/Hz at the input
LOW, HIGH = noise_post.BAND


def white_record(seed=1, length=LENGTH, step=GRID):
    """Independent samples of one-sided density WHITE, as trnoise draws them."""
    count = round(length / step)
    time = step * np.arange(count + 1)
    deviation = math.sqrt(WHITE / (2 * step))
    return time, deviation * np.random.default_rng(seed).standard_normal(count + 1)


def first_order(time, trace, pole=POLE, gain=GAIN):
    """Exact response of gain/(1 + s/(2 pi pole)) to the samples joined by straight lines."""
    step = time[1] - time[0]
    tau = 1 / (2 * math.pi * pole)
    decay = math.exp(-step / tau)
    now = 1 - tau / step * (1 - decay)
    before = tau / step * (1 - decay) - decay
    return lfilter([gain * now, gain * before], [1, -decay], trace)


def hand_output_rms(pole=POLE, gain=GAIN):
    """WHITE gain^2 / (1 + (f/pole)^2) integrated over the band."""
    return math.sqrt(WHITE * gain**2 * pole * (math.atan(HIGH / pole) - math.atan(LOW / pole)))


def output_density(pole=POLE, gain=GAIN, exponent=0.0):
    frequency = LOW * 10 ** (np.arange(151) / 50)
    return frequency, np.sqrt(WHITE * gain**2 / (1 + (frequency / pole) ** 2) * (frequency / LOW) ** -exponent)


def write_columns(path, x, *traces):
    """As ngspice's wrdata writes them: the scale before every trace."""
    columns = [column for trace in traces for column in (x, trace)]
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in zip(*columns)))
    return path


def write_meta(folder, expected_uvrms, found=1, fit=1, grid=GRID):
    lines = [f"found = {found}", "vc_v = 1.2", f"vn_uvrms = {1e6 * math.sqrt(WHITE * (HIGH - LOW)):.6g}",
             f"vn_out_uvrms = {expected_uvrms:.15g}", f"fit = {fit}", f"nt_s = {grid:.15g}"]
    (folder / "noise_meta.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def record():
    time, source = white_record()
    return time, first_order(time, source), source


def run_folder(folder, record, expected_uvrms, **meta):
    time, output, source = record
    write_columns(folder / "noise_tran.txt", time, output, source)
    write_columns(folder / "noise_density.txt", *output_density())
    write_meta(folder, expected_uvrms, **meta)
    return folder


def measured_uvrms(record):
    time, output, _ = record
    return 1e6 * math.sqrt(noise_post.band_power(time, output, grid=GRID))


# SPECTRUM
# 60 nV/rtHz through 0.98/(1 + jf/10 MHz) gives 60 nV x 0.98 x
# sqrt(10 MHz (atan 1 - atan 0.001)) = 164.68 uVrms in band, and 189.64 uVrms
# at the input. The 200 us record has 1999 bins in band, so its spread is
# near 1.1 %, and the asserts allow 5 %.

def test_white_noise_through_a_first_order_filter(record):
    time, output, source = record

    assert hand_output_rms() == pytest.approx(164.68e-6, rel=1e-4)
    assert math.sqrt(noise_post.band_power(time, output, grid=GRID)) == pytest.approx(hand_output_rms(), rel=0.05)
    assert math.sqrt(noise_post.band_power(time, source)) == pytest.approx(189.64e-6, rel=0.05)


# Without the sinc^4 correction the band loses 1.8 % of its power, most of
# it near 10 MHz, where sinc(0.1)^4 = 0.936.
def test_interpolation_shape_is_taken_out(record):
    time, output, _ = record

    corrected = noise_post.band_power(time, output, grid=GRID)
    plain = noise_post.band_power(time, output)

    assert plain / corrected == pytest.approx(0.982, abs=0.003)


# A record of 100 periods of 100 kHz holds no power between the band edges
# other than that tone, and each edge bin counts half.
def test_edge_bins_count_half():
    time = GRID * np.arange(20001)

    for frequency, share in ((LOW, 0.5), (HIGH, 0.5), (1e6, 1.0)):
        tone = np.sin(2 * np.pi * frequency * time)
        assert noise_post.band_power(time, tone) == pytest.approx(0.5 * share, rel=1e-9)
    assert noise_post.band_power(time, np.sin(2 * np.pi * 5e3 * time)) < 1e-20


# A flat density over 1999 bins with half-weight edges: 2 x 1998^2 / 1997.5.
def test_degrees_of_freedom_of_a_flat_band():
    time = GRID * np.arange(20001)
    frequency = np.array([LOW, HIGH])

    freedom = noise_post.degrees_of_freedom(time, frequency, np.full(2, 1e-7))

    assert freedom == pytest.approx(2 * 1998**2 / 1997.5, rel=1e-9)
    assert noise_post.spread(freedom) == pytest.approx(1 / math.sqrt(2 * freedom))


# 300 records of 100 us: the spread of their rms must match the one
# predicted from the degrees of freedom within 20 % (the estimate of a
# standard deviation from 300 values is good to about 4 %).
def test_spread_of_repeated_records():
    values = []
    for seed in range(300):
        time, source = white_record(seed=seed + 10, length=100e-6)
        values.append(math.sqrt(noise_post.band_power(time, first_order(time, source), grid=GRID)))
    freedom = noise_post.degrees_of_freedom(time, *output_density())

    assert np.mean(values) == pytest.approx(hand_output_rms(), rel=0.01)
    assert np.std(values) / np.mean(values) == pytest.approx(noise_post.spread(freedom), rel=0.2)


def test_band_edges_between_bins_are_refused():
    time, source = white_record(length=150e-6)

    with pytest.raises(PostError, match="between bins"):
        noise_post.band_power(time, source)


def test_step_too_coarse_for_the_band_is_refused():
    time, source = white_record(step=100e-9)

    with pytest.raises(PostError, match="does not reach"):
        noise_post.band_power(time, source)


def test_uneven_record_is_refused(record):
    time, output, _ = record
    time = time.copy()
    time[500] += 1e-9

    with pytest.raises(PostError, match="not sampled evenly"):
        noise_post.band_power(time, output)


def test_density_short_of_the_band_is_refused(record):
    time = record[0]
    frequency, density = output_density()

    with pytest.raises(PostError, match="not the band"):
        noise_post.degrees_of_freedom(time, frequency[:-1], density[:-1])
    with pytest.raises(PostError, match="not positive"):
        noise_post.degrees_of_freedom(time, frequency, np.where(frequency > 1e6, 0.0, density))


# FIGURES AND THE GAP

def test_figures_of_a_matching_run(tmp_path, record):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())

    printed = noise_post.figures(folder)

    assert printed["vn_tran_out_uvrms"] == pytest.approx(measured_uvrms(record), rel=1e-9)
    assert printed["vn_tran_gap_pct"] == abs(printed["vn_tran_gap_signed_pct"])
    assert printed["vn_tran_gap_pct"] < 5
    assert printed["vn_tran_dof"] > 3000
    assert printed["vn_tran_spread_pct"] == pytest.approx(100 * noise_post.spread(printed["vn_tran_dof"]))


# The .noise value is set so that the transient lands 0.01 % of the
# tolerance either side of it, in both directions.
@pytest.mark.parametrize("gap", [0.0999, -0.0999, 0.1001, -0.1001])
def test_gap_either_side_of_the_tolerance(tmp_path, record, gap):
    folder = run_folder(tmp_path, record, measured_uvrms(record) / (1 + gap))

    if abs(gap) < noise_post.TOLERANCE:
        printed = noise_post.figures(folder)
        assert printed["vn_tran_gap_signed_pct"] == pytest.approx(100 * gap, abs=1e-6)
    else:
        with pytest.raises(PostError, match="beyond 10 %"):
            noise_post.figures(folder)


# A factor of 2 in power either way is far outside the tolerance.
@pytest.mark.parametrize("factor", [math.sqrt(2), 1 / math.sqrt(2), 2, 0.5])
def test_factor_of_two_is_caught(tmp_path, record, factor):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms() * factor)

    with pytest.raises(PostError, match="beyond"):
        noise_post.figures(folder)


def test_fallback_run_prefixes_every_figure(tmp_path, record):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms(), found=0)

    printed = noise_post.figures(folder)

    assert printed and all(name.startswith("fallback_vn_tran_") for name in printed)


# A density falling as f^-4 puts nearly all the band's power in its lowest
# bins, which leaves too few degrees of freedom for the tolerance.
def test_spectrum_with_too_few_degrees_of_freedom_is_refused(tmp_path, record):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())
    write_columns(folder / "noise_density.txt", *output_density(exponent=4))

    with pytest.raises(PostError, match="degrees of freedom"):
        noise_post.figures(folder)


def test_unsized_source_is_refused(tmp_path, record):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms(), fit=0)

    with pytest.raises(PostError, match="no trnoise source"):
        noise_post.figures(folder)


def test_no_output_noise_is_refused(tmp_path, record):
    folder = run_folder(tmp_path, record, 0.0)

    with pytest.raises(PostError, match="no output noise"):
        noise_post.figures(folder)


# FILES

@pytest.mark.parametrize("name", ["noise_tran.txt", "noise_density.txt", "noise_meta.txt"])
def test_missing_file(tmp_path, record, name):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())
    (folder / name).unlink()

    with pytest.raises(PostError, match="file missing"):
        noise_post.figures(folder)


@pytest.mark.parametrize("name", ["noise_tran.txt", "noise_density.txt", "noise_meta.txt"])
def test_empty_file(tmp_path, record, name):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())
    (folder / name).write_text("")

    with pytest.raises(PostError, match="empty|0 samples"):
        noise_post.figures(folder)


@pytest.mark.parametrize("name", ["noise_tran.txt", "noise_density.txt", "noise_meta.txt"])
def test_garbled_file(tmp_path, record, name):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())
    lines = (folder / name).read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1) if name != "noise_meta.txt" else "vc_v = 1.2 V"
    (folder / name).write_text("\n".join(lines) + "\n")

    with pytest.raises(PostError, match="expected 4 numbers|expected 2 numbers|not 'name = number'"):
        noise_post.figures(folder)


def test_record_with_one_trace_is_refused(tmp_path, record):
    folder = run_folder(tmp_path, record, 1e6 * hand_output_rms())
    time, output, _ = record
    write_columns(folder / "noise_tran.txt", time, output)

    with pytest.raises(PostError, match="expected 4 numbers"):
        noise_post.figures(folder)


# WHOLE RUN

def post(folder):
    return subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_whole_run_prints_figures(tmp_path, record):
    completed = post(run_folder(tmp_path, record, 1e6 * hand_output_rms()))

    assert completed.returncode == 0, completed.stderr
    assert "vn_tran_gap_pct = " in completed.stdout


def test_whole_run_fails_beyond_the_tolerance(tmp_path, record):
    completed = post(run_folder(tmp_path, record, 2e6 * hand_output_rms()))

    assert completed.returncode != 0
    assert "noise_post: output noise" in completed.stderr
    assert completed.stdout == ""


def test_whole_run_without_a_folder_fails():
    completed = subprocess.run([sys.executable, str(POST)], env={**os.environ, "SIGNOFF_DIR": ""},
                               capture_output=True, text=True)

    assert completed.returncode != 0
    assert "no run folder" in completed.stderr
