import math

import pytest

import offset_budget
from kit import RunFailed

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SIZES = {"xq.xm": (NFET, 5.8, 5.8), "xpm": (PFET, 32, 3.5), "xpb": (PFET, 4, 4), "xmt": (NFET, 4, 1)}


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


GM = {"quad": 35e-6, "mirror": 66e-6, "balance": 13e-6, "trims": 38e-6}


# gm1 = 2 x 35 uS. The quad's side has 67.3 um^2 and twice a device's gm,
# so it adds 12.5 mV um / 8.20 um = 1.524 mV. The trims' side has 8 um^2 and
# 76 uS, so 76/70 x 12.5/2.828 = 4.799 mV.
def test_groups_against_hand_values():
    rows = offset_budget.budget(*filter_devices(GM))
    by_group = {(row["transconductor"], row["group"]): row for row in rows}

    assert len(rows) == 8
    assert by_group[("G1", "quad")]["sigma_mv"] == pytest.approx(12.5 / math.sqrt(2 * 5.8 * 5.8), rel=1e-6)
    assert by_group[("G2", "trims")]["sigma_mv"] == pytest.approx(76 / 70 * 12.5 / math.sqrt(8), rel=1e-6)
    assert by_group[("G1", "mirror")]["area"] == pytest.approx(224)
    assert by_group[("G1", "mirror")]["pair_mv"] == pytest.approx(18.5 / math.sqrt(224))
    assert by_group[("G1", "balance")]["ratio"] == pytest.approx(26 / 70)


def test_total_adds_in_power():
    rows = [{"sigma_mv": 3.0}, {"sigma_mv": 4.0}]
    assert offset_budget.total_sigma(rows) == pytest.approx(5.0)
    assert offset_budget.total_sigma(list(reversed(rows))) == pytest.approx(5.0)


def test_empty_budget_fails():
    with pytest.raises(RunFailed):
        offset_budget.total_sigma([])


def test_missing_device_fails():
    devices, points = filter_devices(GM)
    index = next(number for number, item in enumerate(devices) if item["path"] == "xlpf.xg2.xmtp_2")
    del devices[index], points[index]
    with pytest.raises(RunFailed, match="xmtp_1, xmtp_2"):
        offset_budget.budget(devices, points)


@pytest.mark.parametrize("changed", ["xlpf.xg1.xpbp_1", "xlpf.xg1.xpbn_1"])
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
