import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "sim" / "pex"))

import hand_check  # noqa: E402
from wiring import WiringError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pex"

# A gate between two source/drain regions, each under its own li. Only the
# left one reaches the OUTP label on met2 through mcon, met1 and via.
DEVICE = [
    ((65, 20), (0.0, 0.0, 5.0, 2.0)),
    ((66, 20), (2.0, -0.5, 3.0, 2.5)),
    ((66, 44), (0.5, 0.5, 0.67, 0.67)),
    ((66, 44), (4.0, 0.5, 4.17, 0.67)),
    ((67, 20), (0.3, 0.3, 1.0, 1.7)),
    ((67, 20), (3.8, 0.3, 4.5, 1.7)),
    ((67, 44), (0.5, 1.0, 0.67, 1.17)),
    ((68, 20), (0.2, 0.8, 6.0, 1.4)),
    ((68, 44), (5.5, 0.9, 5.65, 1.05)),
    ((69, 20), (5.3, 0.7, 8.0, 1.5)),
    ((70, 20), (0.0, 3.0, 2.0, 4.0)),
]
EXPECTED = {"li": (0.98, 4.2), "met1": (3.48, 12.8), "met2": (2.16, 7.0), "met3": (0.0, 0.0)}


def write_gds(path, placed):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    holder = layout.create_cell("device") if placed else top
    offset = db.DVector(10.0, -3.0) if placed else db.DVector(0, 0)
    for (number, datatype), box in DEVICE:
        holder.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    if placed:
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(offset)))
    top.shapes(layout.layer(69, 5)).insert(db.DText("OUTP", db.DTrans(db.DVector(7.5, 1.0) + offset)))
    top.shapes(layout.layer(70, 5)).insert(db.DText("OUTN", db.DTrans(db.DVector(1.0, 3.5) + offset)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("placed", [False, True])
def test_net_shapes(tmp_path, placed):
    geometry = hand_check.net_shapes(write_gds(tmp_path / "case.gds", placed), "top", "OUTP")
    assert geometry.keys() == EXPECTED.keys()
    for name, (area, perimeter) in EXPECTED.items():
        assert geometry[name] == pytest.approx((area, perimeter), abs=1e-9), name


def test_unknown_net_and_cell_fail(tmp_path):
    gds = write_gds(tmp_path / "case.gds", False)
    with pytest.raises(WiringError, match="no net INP"):
        hand_check.net_shapes(gds, "top", "INP")
    with pytest.raises(WiringError, match="no cell nq_gm"):
        hand_check.net_shapes(gds, "nq_gm", "OUTP")


@pytest.mark.parametrize("netlist, status", [("one_wire.spice", 0), ("c_only.spice", 3)])
def test_factor_of_two(tmp_path, capsys, netlist, status):
    gds = write_gds(tmp_path / "case.gds", False)
    arguments = [str(gds), "top", "OUTP", str(CASES / netlist), "--tech", str(CASES / "nominal.tech")]
    assert hand_check.main(arguments) == status
    assert "hand estimate to substrate: 1.090 fF" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path):
    arguments = [str(tmp_path / "none.gds"), "top", "OUTP", str(CASES / "one_wire.spice"), "--tech", str(CASES / "nominal.tech")]
    assert hand_check.main(arguments) == 1
