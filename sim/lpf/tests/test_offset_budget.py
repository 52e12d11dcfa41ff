import math

import pytest

import offset_budget
import op_points
from kit import RunFailed

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SIZES = {"xq.xm": (NFET, 8, 6), "xpm": (PFET, 18.8, 5.35)}


def device(path, model, width, length):
    return {"path": path, "model": model, "parameters": {"W": str(width), "L": str(length), "nf": "1"}, "nets": []}


def filter_devices(gm):
    """Every device of both budgets with gm[group] per device, in netlist order."""
    devices, points = [], []
    for transconductor in offset_budget.TRANSCONDUCTORS:
        for group, sides in offset_budget.GROUPS.items():
            for names in sides:
                for name in names:
                    model, width, length = next(size for prefix, size in SIZES.items() if name.startswith(prefix))
                    devices.append(device(f"{transconductor}.{name}", model, width, length))
                    points.append({"gm": gm[group]})
    return devices, points


GM = {"quad": 35e-6, "mirror": 66e-6}


# gm1 = 2 x 35 uS. The quad's side has 2 x 8 x 6 = 96 um^2 and twice a
# device's gm, so it adds 12.5 mV um / 9.798 um = 1.2758 mV. The mirror's
# side has 2 x 18.8 x 5.35 = 201.16 um^2 and 132 uS, so it adds
# 132/70 x 18.5/14.183 = 2.4597 mV.
def test_groups_against_hand_values():
    rows = offset_budget.budget(*filter_devices(GM))
    by_group = {(row["transconductor"], row["group"]): row for row in rows}

    assert len(rows) == 4
    assert by_group[("G1", "quad")]["area"] == pytest.approx(96)
    assert by_group[("G1", "quad")]["sigma_mv"] == pytest.approx(1.2758, abs=1e-4)
    assert by_group[("G2", "mirror")]["area"] == pytest.approx(201.16)
    assert by_group[("G2", "mirror")]["pair_mv"] == pytest.approx(1.30437, abs=1e-5)
    assert by_group[("G2", "mirror")]["ratio"] == pytest.approx(132 / 70)
    assert by_group[("G2", "mirror")]["sigma_mv"] == pytest.approx(2.4597, abs=1e-4)


# Both transconductors in power: sqrt(2 (1.2758^2 + 2.4597^2)) = 3.9185 mV.
def test_filter_total_by_hand():
    assert offset_budget.total_sigma(offset_budget.budget(*filter_devices(GM))) == pytest.approx(3.9185, abs=1e-4)


def test_total_adds_in_power():
    rows = [{"sigma_mv": 3.0}, {"sigma_mv": 4.0}]
    assert offset_budget.total_sigma(rows) == pytest.approx(5.0)
    assert offset_budget.total_sigma(list(reversed(rows))) == pytest.approx(5.0)


def test_empty_budget_fails():
    with pytest.raises(RunFailed):
        offset_budget.total_sigma([])


def test_missing_device_fails():
    devices, points = filter_devices(GM)
    index = next(number for number, item in enumerate(devices) if item["path"] == "xlpf.xg2.xpm1_2")
    del devices[index], points[index]
    with pytest.raises(RunFailed, match="xpm1_1, xpm1_2"):
        offset_budget.budget(devices, points)


@pytest.mark.parametrize("changed", ["xlpf.xg1.xpm1_1", "xlpf.xg1.xpm2_1", "xlpf.xg2.xq.xm3"])
def test_unequal_sides_fail(changed):
    devices, points = filter_devices(GM)
    next(item for item in devices if item["path"] == changed)["parameters"]["W"] = "5"
    with pytest.raises(RunFailed, match="unequal area"):
        offset_budget.budget(devices, points)


def test_unknown_kind_fails():
    devices, points = filter_devices(GM)
    devices[0]["model"] = "sky130_fd_pr__res_generic_po"
    with pytest.raises(RunFailed, match="no pair sigma"):
        offset_budget.budget(devices, points)


def test_agreement_just_past_the_factor():
    assert offset_budget.agrees(1.49, 1.0)
    assert not offset_budget.agrees(1.51, 1.0)
    assert offset_budget.agrees(1.0, 1.49)
    assert not offset_budget.agrees(1.0, 1.51)
    assert not offset_budget.agrees(2.0, 1.0)
    assert not offset_budget.agrees(math.nan, 1.0)
    assert not offset_budget.agrees(1.0, 0.0)


# The names must be those of the committed cells, so the budget is run on
# the flattened filter with the same gm on every device.
def test_groups_name_devices_of_the_cells():
    devices = op_points.mos(op_points.flatten(op_points.subcircuits()))
    rows = offset_budget.budget(devices, [{"gm": 10e-6}] * len(devices))

    assert {(row["transconductor"], row["group"]) for row in rows} == {
        ("G1", "quad"), ("G1", "mirror"), ("G2", "quad"), ("G2", "mirror")}
    assert {row["group"]: row["area"] for row in rows} == pytest.approx({"quad": 96, "mirror": 201.16})
