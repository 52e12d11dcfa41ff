import json
import math
import subprocess
import sys

import numpy as np
import pytest

import mc
from mc import McError, Row

CASES = mc.ROOT / "tests" / "cases" / "mc"
CONFIG = CASES / "mc.toml"

# The lines around the figures in a real run.log of the offset bench
HEADER = """
Note: Compatibility modes selected: hs a

Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
No. of Data Rows : 201
gref_mid            =  2.200578e-01
fcut_mid            =  9.999705e+06
gref_mid            =  2.200518e-01
fcut_mid            =  9.999950e+06
"""
FOOTER = "Note: Simulation executed from .control section \n"

TWO_SIDED = Row("offset", "vos_mv", -10, 10, "mV", False, None)
MAX_ONLY = Row("cm_error", "cm_err_mv", None, 50, "mV", False, None)
MIN_ONLY = Row("psrr", "psrr_db", 40, None, "dB", True, None)


def sample(vos=1.0, psrr=60.0, cm=5.0, gain=1.0):
    return {"vc_10mhz_v": 1.2, "vos_mv": vos, "psrr_db": psrr, "cm_err_mv": cm, "filter_dc_gain": gain}


def write_run(folder, seed, figures, prefix="tt", extra="", post=None):
    path = folder / f"{prefix}_sample_{seed}"
    path.mkdir(parents=True)
    lines = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (path / "run.log").write_text(HEADER + extra + lines + FOOTER)
    if post is not None:
        (path / "post.log").write_text(post)
    return path


def write_runs(folder, samples, **options):
    for seed, figures in enumerate(samples, 1):
        write_run(folder, seed, figures, **options)
    return folder


def report(folder, out, runs, *options):
    mc.main([str(folder), "--config", str(CONFIG), "--out", str(out), "--runs", str(runs), *options])
    return (out / f"offset_tt_27C_3.3V_{runs}runs.md").read_text()


# STATISTICS

def test_statistics_by_hand():
    summary = mc.summarize([1.0, 2.0, 3.0, 4.0, 5.0])

    # sigma = sqrt((4 + 1 + 0 + 1 + 4) / 4) = 1.5811
    assert summary.count == 5
    assert summary.mean == pytest.approx(3.0)
    assert summary.sigma == pytest.approx(math.sqrt(2.5))
    assert summary.low == pytest.approx(3.0 - 3 * math.sqrt(2.5))  # -1.7434
    assert summary.high == pytest.approx(3.0 + 3 * math.sqrt(2.5))  # 7.7434
    assert (summary.least, summary.greatest) == (1.0, 5.0)


def test_statistics_of_a_run_folder(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(vos=value) for value in (-2.0, 0.0, 1.0, 5.0)])
    text = report(runs, tmp_path / "out", 4)

    # vos_mv: mean 1, sigma sqrt((9 + 1 + 0 + 16) / 3) = 2.9439
    assert "| **vos_mv** | 4 | 1 | 2.9439 | -7.8318 | 9.8318 | -2 | 5 |" in text
    assert "| filter_dc_gain | 4 | 1 | 0 | 1 | 1 | 1 | 1 |" in text
    assert "ddof = 1" in text


def test_fewer_than_two_samples_fail():
    with pytest.raises(McError, match="at least 2"):
        mc.summarize([1.0])


# LIMITS

@pytest.mark.parametrize("row, inside, outside", [
    (TWO_SIDED, 10.0, 10.001),
    (TWO_SIDED, -10.0, -10.001),
    (MAX_ONLY, 50.0, 50.001),
    (MIN_ONLY, 40.0, 39.999),
])
def test_one_sample_just_past_the_limit(row, inside, outside):
    middle = 0.0 if row is TWO_SIDED else 45.0
    values = np.array([middle, middle, inside])
    assert mc.judge(row, values, [1, 2, 3]).outside == 0

    values[2] = outside
    verdict = mc.judge(row, values, [1, 2, 3])
    assert verdict.outside == 1
    assert verdict.worst_seed == 3
    assert verdict.worst_margin == pytest.approx(-0.001)


@pytest.mark.parametrize("row, centre, side", [
    (TWO_SIDED, 0.0, 1),
    (TWO_SIDED, 0.0, -1),
    (MAX_ONLY, 40.0, 1),
    (MIN_ONLY, 50.0, -1),
])
def test_three_sigma_just_past_the_limit(row, centre, side):
    # mean = centre + side * shift and sigma = 1, so the bounded side of
    # mean +/- 3 sigma reaches centre + side * (3 + shift)
    bound = row.maximum if side > 0 else row.minimum
    for shift, within in ((bound - centre) * side - 3 - 0.001, True), ((bound - centre) * side - 3 + 0.001, False):
        mean = centre + side * shift
        values = np.array([mean - 1.0, mean, mean + 1.0])
        assert mc.judge(row, values, [1, 2, 3]).within is within


def test_rows_of_the_limits_file():
    rows = mc.bench_rows(mc.read_config(CONFIG), "offset")

    assert [row.name for row in rows] == ["offset", "psrr", "cm_error", "gain"]
    assert rows[0].limit() == "-10 to 10 mV"
    assert rows[1].limit() == "at least 40 dB"
    assert rows[2].limit() == "at most 50 mV"
    assert rows[1].stretch and rows[1].corners == ("ss_lo",)


def test_report_marks_samples_past_the_limits(tmp_path):
    samples = [sample(vos=0.0, psrr=45.0, cm=10.0), sample(vos=10.5, psrr=39.5, cm=50.0),
               sample(vos=-10.25, psrr=60.0, cm=50.5), sample(vos=1.0, psrr=70.0, cm=0.0)]
    text = report(write_runs(tmp_path / "runs", samples), tmp_path / "out", 4)

    assert "| offset | vos_mv | -10 to 10 mV | no | 2 | 10.5 | 2 | -0.5 |" in text
    assert "| psrr (stretch, not at tt) | psrr_db | at least 40 dB | no | 1 | 39.5 | 2 | -0.5 |" in text
    assert "| cm_error | cm_err_mv | at most 50 mV | no | 1 | 50.5 | 3 | -0.5 |" in text
    assert "| gain |" not in text


# WORST SAMPLE

@pytest.mark.parametrize("row, near, far", [
    (TWO_SIDED, 9.0, -8.5),
    (TWO_SIDED, -9.0, 8.5),
    (MAX_ONLY, 49.0, 48.0),
    (MIN_ONLY, 41.0, 42.0),
])
def test_worst_sample_in_both_orders(row, near, far):
    forward = mc.judge(row, np.array([near, far]), [1, 2])
    backward = mc.judge(row, np.array([far, near]), [1, 2])

    assert (forward.worst_seed, forward.worst_value) == (1, near)
    assert (backward.worst_seed, backward.worst_value) == (2, near)
    assert forward.worst_margin == backward.worst_margin == pytest.approx(1.0)


def test_worst_sample_in_the_report_in_both_orders(tmp_path):
    # 8.0 is 2.0 inside the max and -7.5 is 2.5 inside the min
    forward = report(write_runs(tmp_path / "forward", [sample(vos=8.0), sample(vos=-7.5)]), tmp_path / "a", 2)
    backward = report(write_runs(tmp_path / "backward", [sample(vos=-7.5), sample(vos=8.0)]), tmp_path / "b", 2)

    assert "| 0 | 8 | 1 | 2 |" in forward
    assert "| 0 | 8 | 2 | 2 |" in backward


# FIGURES

def test_repeated_figures_are_left_out_and_listed(tmp_path):
    text = report(write_runs(tmp_path / "runs", [sample(), sample(vos=2.0)]), tmp_path / "out", 2)

    assert "Left out, printed more than once in a run: gref_mid, fcut_mid." in text
    assert "| fcut_mid |" not in text


def test_figure_repeated_in_one_run_only_is_left_out(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, 1, sample(), extra="gref_set = 0.2\n")
    write_run(runs, 2, sample(), extra="gref_set = 0.2\ngref_set = 0.3\n")

    assert "gref_mid, fcut_mid, gref_set." in report(runs, tmp_path / "out", 2)


def test_main_figure_by_name(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(psrr=50.0), sample(psrr=70.0)])
    report(runs, tmp_path / "out", 2, "--figure", "psrr_db")

    assert (tmp_path / "out" / "offset_tt_27C_3.3V_2runs.png").stat().st_size > 0


def test_post_figures_are_read(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, 1, {"vc_10mhz_v": 1.2}, post="thd_db = -50.5\nhd3_db = -51\n")
    write_run(runs, 2, {"vc_10mhz_v": 1.2}, post="thd_db = -49.5\nhd3_db = -50\n")
    mc.main([str(runs), "--bench", "tran", "--config", str(CONFIG), "--out", str(tmp_path / "out"), "--runs", "2"])

    text = (tmp_path / "out" / "tran_tt_27C_3.3V_2runs.md").read_text()
    assert "| **thd_db** | 2 | -50 | 0.70711 |" in text
    assert "| thd | thd_db | at most -40 dB | yes | 0 | -49.5 | 2 | 9.5 |" in text


def test_point_from_temp_and_vdd(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(), sample(vos=3.0)], prefix="tt_temp_-40.0_vdd_3.6")
    mc.main([str(runs), "--config", str(CONFIG), "--out", str(tmp_path / "out"), "--runs", "2",
             "--temp", "-40", "--vdd", "3.6"])

    assert (tmp_path / "out" / "offset_tt_-40C_3.6V_2runs.md").is_file()


# FAILURES

def failure(tmp_path, match, runs=3, *options):
    with pytest.raises(SystemExit, match=match):
        report(tmp_path / "runs", tmp_path / "out", runs, *options)
    assert not list((tmp_path / "out").glob("*.md"))


def test_missing_sample_folder_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample(), sample()])
    failure(tmp_path, r"1 of 3 sample folders missing \(seeds 3\)")


def test_missing_run_folder_fails(tmp_path):
    failure(tmp_path, "run folder missing")


def test_sample_folder_of_another_point_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample(), sample(), sample()])
    write_run(tmp_path / "runs", 1, sample(), prefix="ss_lo")
    failure(tmp_path, "ss_lo_sample_1: sample folder of another run")


def test_sample_beyond_the_runs_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 4)
    failure(tmp_path, "tt_sample_4: sample folder of another run")


def test_missing_run_log_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    (tmp_path / "runs" / "tt_sample_2" / "run.log").unlink()
    failure(tmp_path, "tt_sample_2/run.log: missing")


def test_empty_run_log_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    (tmp_path / "runs" / "tt_sample_3" / "run.log").write_text("\n  \n")
    failure(tmp_path, "tt_sample_3/run.log: empty")


def test_garbled_run_log_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    (tmp_path / "runs" / "tt_sample_2" / "run.log").write_bytes(b"\x00\x9f\xffvos_mv\x00 1.0\n\x01\x02")
    failure(tmp_path, "tt_sample_2/run.log: no figures")


def test_truncated_run_log_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    path = tmp_path / "runs" / "tt_sample_2" / "run.log"
    path.write_text(path.read_text().split("vos_mv")[0])
    failure(tmp_path, "figure vos_mv printed in 2 of 3 runs")


@pytest.mark.parametrize("value", ["abc", "1.2.3", "1_000", "1.0 mV", ""])
def test_non_numeric_figure_fails(tmp_path, value):
    write_runs(tmp_path / "runs", [sample(), sample(psrr=value), sample()])
    failure(tmp_path, "tt_sample_2/run.log: figure psrr_db is not a number")


@pytest.mark.parametrize("value", ["nan", "-inf", "inf", "1e999"])
def test_non_finite_figure_fails(tmp_path, value):
    write_runs(tmp_path / "runs", [sample(), sample(vos=value), sample()])
    failure(tmp_path, "tt_sample_2/run.log: figure vos_mv is not finite")


def test_figure_missing_in_one_sample_fails(tmp_path):
    lacking = sample()
    del lacking["cm_err_mv"]
    write_runs(tmp_path / "runs", [sample(), sample(), lacking])
    failure(tmp_path, "figure cm_err_mv printed in 2 of 3 runs, missing in .*tt_sample_3")


def test_figure_in_one_sample_only_fails(tmp_path):
    extra = sample()
    extra["fallback_vos_mv"] = 3.0
    write_runs(tmp_path / "runs", [sample(), extra, sample()])
    failure(tmp_path, "figure fallback_vos_mv printed in 1 of 3 runs")


def test_main_figure_missing_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "main figure thd_db missing", 3, "--figure", "thd_db")


def test_repeated_main_figure_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "main figure fcut_mid printed more than once", 3, "--figure", "fcut_mid")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(outq)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "Warning: singular matrix:  check node outp",
    "run simulation(s) aborted",
    "Error: measure  fcut_at  :  failed",
])
def test_ngspice_error_line_fails(tmp_path, line):
    write_runs(tmp_path / "runs", [sample(), sample()])
    write_run(tmp_path / "runs", 3, sample(), extra=line + "\n")
    failure(tmp_path, "tt_sample_3/run.log: ")


def test_failed_measure_of_a_search_is_allowed(tmp_path):
    line = "Error: measure  fcut_mid  :  failed"
    runs = write_runs(tmp_path / "runs", [sample(), sample()], extra=line + "\n")

    assert "vos_mv" in report(runs, tmp_path / "out", 2)


def test_missing_post_log_fails(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, 1, {"vc_10mhz_v": 1.2}, post="thd_db = -50\n")
    write_run(runs, 2, {"vc_10mhz_v": 1.2})
    with pytest.raises(SystemExit, match="tt_sample_2/post.log: missing"):
        mc.main([str(runs), "--bench", "tran", "--config", str(CONFIG), "--out", str(tmp_path), "--runs", "2"])


def test_garbled_post_log_fails(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, 1, {"vc_10mhz_v": 1.2}, post="thd_db = -50\n")
    write_run(runs, 2, {"vc_10mhz_v": 1.2}, post="tran_post: the step has no height\n")
    with pytest.raises(SystemExit, match="tt_sample_2/post.log: not 'name = number'"):
        mc.main([str(runs), "--bench", "tran", "--config", str(CONFIG), "--out", str(tmp_path), "--runs", "2"])


def test_temp_without_vdd_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "--temp and --vdd together", 3, "--temp", "-40")


def test_earlier_report_is_removed_on_failure(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    report(tmp_path / "runs", tmp_path / "out", 3)
    (tmp_path / "runs" / "tt_sample_3" / "run.log").write_text("")
    failure(tmp_path, "empty")
    assert not list((tmp_path / "out").glob("*.png"))


# SIGNOFF OUTPUT

SIGNOFF_MET = """offset tt mismatch: vos_mv=-3.4747..7.5161(sigma 4.7), psrr_db=71.481..83.266(sigma 5.52)
row psrr, met on the schematic: 71.4812 dB (at least 40) at tt sample 2; 4 values from 71.481 to 83.266
Not a sign-off. Schematic of nq_lpf; runs in build/signoff/nq_lpf.sim.offset/spec
"""
SIGNOFF_MISSED = SIGNOFF_MET.replace(
    "row psrr", "row offset, missed on the schematic: 17.16925 mV (at least -10, at most 10) at tt, 3sigma of 4 "
    "samples; 2 values from -11.014 to 17.169, 2 outside\nrow psrr")


def with_signoff(tmp_path, text, status):
    path = tmp_path / "signoff.log"
    path.write_text(text)
    return ["--signoff-output", str(path), "--signoff-status", str(status), "--command", "signoff sim x"]


def test_signoff_output_that_met(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample()] * 3)
    text = report(runs, tmp_path / "out", 3, *with_signoff(tmp_path, SIGNOFF_MET, 0))

    assert "Run by `signoff sim x` (exit 0)." in text


def test_missed_row_writes_the_report_and_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    with pytest.raises(SystemExit, match="signoff sim exited with 1, because it missed row offset"):
        report(tmp_path / "runs", tmp_path / "out", 3, *with_signoff(tmp_path, SIGNOFF_MISSED, 1))

    text = (tmp_path / "out" / "offset_tt_27C_3.3V_3runs.md").read_text()
    assert "signoff sim exited with 1, because it missed row offset." in text


def test_signoff_exit_without_a_missed_row_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "exited with 1 and missed no row", 3, *with_signoff(tmp_path, SIGNOFF_MET, 1))


@pytest.mark.parametrize("line", [
    "run offset tt sample 3 failed: ngspice exited with 1",
    "SIGNOFF ERROR: no bench named offst",
    "Traceback (most recent call last):",
])
def test_signoff_line_of_another_kind_fails(tmp_path, line):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "signoff sim printed a line that is not a figure or a row", 3,
            *with_signoff(tmp_path, SIGNOFF_MET + line + "\n", 0))


def test_empty_signoff_output_fails(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    failure(tmp_path, "signoff.log: empty", 3, *with_signoff(tmp_path, "", 0))


# WHOLE SCRIPT

def test_script_writes_report_and_histogram(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(vos=value) for value in np.linspace(-6, 6, 40)])
    completed = subprocess.run([sys.executable, str(mc.ROOT / "sim" / "mc" / "mc.py"), str(runs), "--config",
                                str(CONFIG), "--out", str(tmp_path / "out")], capture_output=True, text=True)

    assert completed.returncode == 0, completed.stderr
    text = (tmp_path / "out" / "offset_tt_27C_3.3V_40runs.md").read_text()
    assert text.startswith("# Monte Carlo of the offset bench at tt, 27 C, 3.3 V, 40 samples")
    assert "Commit " in text
    assert "![vos_mv](offset_tt_27C_3.3V_40runs.png)" in text
    assert (tmp_path / "out" / "offset_tt_27C_3.3V_40runs.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# SAMPLES FILE

def samples_file(out, name="offset_tt_27C_3.3V_3runs"):
    return json.loads((out / f"{name}.json").read_text())


def test_samples_file_holds_every_value_by_seed(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(vos=value) for value in (-2.0, 0.5, 4.0)])
    report(runs, tmp_path / "out", 3, "--command", "signoff sim x")
    written = samples_file(tmp_path / "out")

    assert (written["bench"], written["corner"], written["temp"], written["vdd"]) == ("offset", "tt", 27, 3.3)
    assert written["runs"] == 3 and written["seeds"] == [1, 2, 3]
    assert written["figures"]["vos_mv"] == [-2.0, 0.5, 4.0]
    assert written["figures"]["psrr_db"] == [60.0] * 3
    assert written["repeated"] == ["gref_mid", "fcut_mid"]
    assert "fcut_mid" not in written["figures"]
    assert written["command"] == "signoff sim x"
    assert (written["signoff_status"], written["missed_rows"]) == (None, [])
    assert written["commit"] in (tmp_path / "out" / "offset_tt_27C_3.3V_3runs.md").read_text()


def test_report_names_the_view_from_the_command(tmp_path):
    runs = write_runs(tmp_path / "runs", [sample(vos=value) for value in (-2.0, 0.5, 4.0)])

    text = report(runs, tmp_path / "extracted", 3, "--command", "signoff sim cfg ac --corner tt --samples 3")
    assert "seeds 1 to 3 on the views that signoff simulates." in text

    text = report(runs, tmp_path / "schematic", 3, "--command", "signoff sim cfg ac --corner tt --schematic --samples 3")
    assert "seeds 1 to 3 on the schematic." in text


def test_samples_file_in_seed_order_not_folder_order(tmp_path):
    # seed 10 sorts before seed 2 by name
    runs = write_runs(tmp_path / "runs", [sample(vos=float(seed)) for seed in range(1, 11)])
    report(runs, tmp_path / "out", 10)

    assert samples_file(tmp_path / "out", "offset_tt_27C_3.3V_10runs")["figures"]["vos_mv"] == \
        [float(seed) for seed in range(1, 11)]


def test_samples_file_names_the_missed_row(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    with pytest.raises(SystemExit, match="missed row offset"):
        report(tmp_path / "runs", tmp_path / "out", 3, *with_signoff(tmp_path, SIGNOFF_MISSED, 1))
    written = samples_file(tmp_path / "out")

    assert (written["signoff_status"], written["missed_rows"]) == (1, ["offset"])


def test_samples_file_is_removed_on_failure(tmp_path):
    write_runs(tmp_path / "runs", [sample()] * 3)
    report(tmp_path / "runs", tmp_path / "out", 3)
    (tmp_path / "runs" / "tt_sample_2" / "run.log").write_text("")
    failure(tmp_path, "empty")

    assert not list((tmp_path / "out").glob("*.json"))
