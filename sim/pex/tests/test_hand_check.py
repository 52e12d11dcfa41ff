from pathlib import Path

import pytest

import hand_check
from wiring import WiringError

CASES = Path(__file__).resolve().parents[3] / "tests" / "cases" / "pex"


def test_nominal_coefficients():
    table = hand_check.coefficients(CASES / "nominal.tech")
    assert table == {"li": (30.0, 40.0), "met1": (20.0, 41.0), "met2": (15.0, 38.0), "met3": (12.0, 39.0)}


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" defaultperimeter   allm3 metal3 39.0\n", "", "no nominal defaultperimeter of allm3"),
        ("variants (),(orig)\n", "variants (orig)\n", "no nominal defaultareacap of allli"),
        (" defaultareacap     allm1 metal1 20.0\n", " defaultareacap     allm1 metal1 20.0\n" * 2, "given twice"),
        ("variants (hrhc)\n", "variants (hrhc),()\n", "given twice"),
    ],
)
def test_bad_tech_fails(tmp_path, old, new, message):
    text = (CASES / "nominal.tech").read_text()
    assert old in text
    tech = tmp_path / "edited.tech"
    tech.write_text(text.replace(old, new))
    with pytest.raises(WiringError, match=message):
        hand_check.coefficients(tech)


def test_missing_tech_fails(tmp_path):
    with pytest.raises(OSError):
        hand_check.coefficients(tmp_path / "none.tech")
