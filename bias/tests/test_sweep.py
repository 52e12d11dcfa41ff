from pathlib import Path

import numpy as np
import pytest

from bias import fit, sweep

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "bias"
FIXTURES = ROOT / "tests" / "fixtures" / "bias"

TABLE_THRESHOLD = 0.77  # V, square law at tt 27 C
TABLE_MOBILITY_COX = 88e-6  # A/V^2, square law at tt 27 C


def case(name):
    return (CASES / name).read_text()


# DATA FILES

def test_missing_data_file(tmp_path):
    with pytest.raises(sweep.RunError, match="data file missing"):
        sweep.read_sweep(tmp_path / "quad_sweep.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty_sweep.txt", "data file empty"),
        ("text_sweep.txt", r"text_sweep.txt:101: not a number: 1.4000000000e\+00  n/a"),
        ("columns_sweep.txt", "columns_sweep.txt:58: 3 columns, expected 2"),
        ("short_sweep.txt", "120 points, expected 181"),
        ("nan_sweep.txt", "nan_sweep.txt:151: value is not finite"),
    ],
)
def test_garbled_data_file(name, message):
    with pytest.raises(sweep.RunError, match=message):
        sweep.read_sweep(CASES / name)


# LOGS

@pytest.mark.parametrize(
    "name, tripped, value",
    [("pclm_log.txt", "xquad", "-0.198074"), ("pclm_small_log.txt", "xsmall", "-0.0412")],
)
def test_pclm_check_is_recorded(name, tripped, value):
    checks = sweep.check_log(case(name), name)
    assert [(check.instance, check.message) for check in checks] == [
        (tripped, f"Fatal: Pclm = {value} is not positive.")
    ]


@pytest.mark.parametrize(
    "name, message",
    [
        ("other_fatal_log.txt", r"model check of xlarge \(nhv_model.15\): Fatal: Toxe"),
        ("singular_log.txt", "singular matrix"),
        ("aborted_twice_log.txt", "aborted analyses op simulation"),
    ],
)
def test_other_log_errors_are_fatal(name, message):
    with pytest.raises(sweep.RunError, match=message):
        sweep.check_log(case(name), name)


def test_abort_without_model_check_is_fatal():
    text = case("pclm_log.txt").replace("Fatal: Pclm = -0.198074 is not positive.\n", "")
    with pytest.raises(sweep.RunError, match="Fatal error"):
        sweep.check_log(text, "pclm_log.txt")


def test_size_check_parser():
    gm, gds, current, model, checks = sweep.parse_size_check(case("check_pclm_log.txt"), "check_pclm_log.txt")
    assert (gm, gds, current, model) == (3.1538860410e-05, 1.9542313750e-08, 5.4973598011e-06, "nhv_model.23")
    assert checks == ("Fatal: Pclm = -0.198074 is not positive.",)

    gm, gds, current, model, checks = sweep.parse_size_check(case("check_clean_log.txt"), "check_clean_log.txt")
    assert (gds, model, checks) == (6.7710000000e-08, "nhv_model.16", ())


# SET-UP

def test_unknown_corner(tmp_path):
    with pytest.raises(sweep.RunError, match="unknown corner 'nokit'"):
        sweep.run_corner("nokit", 27, tmp_path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.RunError, match="PDK_ROOT is not set"):
        sweep.run_corner("tt", 27, tmp_path)


# KIT RUN

def test_deck_at_tt_27(tmp_path):
    run = sweep.run_corner("tt", 27, tmp_path / "tt_27")
    quad = run.devices["quad"]

    square = fit.fit_device(quad, square_law=True)
    assert square.threshold == pytest.approx(TABLE_THRESHOLD, rel=0.1)
    assert square.mobility_cox == pytest.approx(TABLE_MOBILITY_COX, rel=0.1)

    for result in run.devices.values():
        assert result.phase == pytest.approx(fit.device_phase(result), rel=0.2)
    assert quad.phase == pytest.approx(-3.0, abs=0.3)

    assert run.checks == []

    fixture = sweep.read_sweep(FIXTURES / "quad_sweep_tt_27.txt")
    np.testing.assert_allclose(quad.drain_current, fixture[1], rtol=1e-9)

    sweep.write_summary([run], tmp_path)
    [loaded] = sweep.read_summary(tmp_path)
    assert loaded.devices["quad"].checks == ()
    assert loaded.devices["large"].phase == run.devices["large"].phase
    np.testing.assert_array_equal(loaded.devices["small"].drain_current, run.devices["small"].drain_current)


def test_deck_binned_on_total_width(tmp_path):
    # Without per-finger binning the quad's 2.9 um fingers are evaluated in the
    # bin of a 5.8 um device, where the kit's Pclm comes out negative.
    run = sweep.run_corner("tt", 27, tmp_path / "tt_27", finger_binning=False)
    assert [name for name, _ in run.checks] == ["quad"]
    assert run.devices["quad"].checks[0].startswith("Fatal: Pclm = -0.19")
    sweep.write_summary([run], tmp_path)
    [loaded] = sweep.read_summary(tmp_path)
    assert loaded.devices["quad"].checks == run.devices["quad"].checks


@pytest.mark.parametrize("text, message", [
    ("quad_gm = nan\n", "figure quad_gm: value is not finite: nan"),
    ("quad_gm = 3.1e-5x\n", "figure quad_gm: not a number: 3.1e-5x"),
    ("quad_gm = 1\nquad_gm = 2\n", "figure quad_gm printed twice"),
])
def test_garbled_figures(text, message):
    with pytest.raises(sweep.RunError, match=message):
        sweep.read_figures(text, "log")
