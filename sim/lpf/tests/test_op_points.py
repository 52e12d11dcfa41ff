import math

import pytest

import op_points
from kit import RunFailed


def test_worst_picks_least_margin_in_both_orders():
    low, high = ("a", 0.05), ("b", 0.20)
    assert op_points.worst([low, high]) == low
    assert op_points.worst([high, low]) == low


def test_worst_of_nothing_fails():
    with pytest.raises(RunFailed):
        op_points.worst([])


def test_agreement_just_past_the_tolerance():
    assert op_points.agrees(1.199, 1.0)
    assert not op_points.agrees(1.201, 1.0)
    assert op_points.agrees(0.801, 1.0)
    assert not op_points.agrees(0.799, 1.0)
    assert not op_points.agrees(2.0, 1.0)
    assert not op_points.agrees(math.nan, 1.0)
    assert not op_points.agrees(1.0, 0.0)


def test_flatten_finds_every_device_of_the_filter():
    devices = op_points.flatten(op_points.subcircuits())
    mos = op_points.mos(devices)
    quad = [device for device in mos if device["path"].startswith("xlpf.xg2.xq.xm")]
    assert len(quad) == 14  # the quad's four devices, the four replica devices and six dummies
    replica = {device["path"] for device in quad if device["path"][len("xlpf.xg2.xq."):] in {"xmra", "xmrb", "xmca", "xmcb"}}
    assert len(replica) == 4
    # gm2's inputs are crossed onto the outputs
    m1 = next(device for device in mos if device["path"] == "xlpf.xg2.xq.xm1")
    assert m1["nets"][:2] == ["OUTN", "OUTN"]
    m2 = next(device for device in mos if device["path"] == "xlpf.xg2.xq.xm2")
    assert m2["nets"][:2] == ["OUTP", "OUTP"]
    mim = [device for device in devices if "cap_mim" in device["model"] and device["nets"] == ["OUTP", "VSS"]]
    assert len(mim) == 4


def test_missing_quantity_fails():
    devices = op_points.flatten(op_points.subcircuits())
    with pytest.raises(RunFailed):
        op_points.parse("d0_id = 1e-6\n", devices)


# 2 fF/um^2 on 9.15 um squared is 167.445 fF.
def test_mim_unit_by_hand():
    unit = {"model": "sky130_fd_pr__cap_mim_m3_1", "parameters": {"W": "9", "L": "9"}, "nets": ["OUTP", "VSS"]}
    assert op_points.mim_capacitance(unit) == pytest.approx(167.445e-15, rel=1e-6)


# omega (4/15) C_ox W L / g_m with C_ox = 3.9 eps0 / 11.6 nm = 2.977 fF/um^2,
# W = 8 um, L = 6 um, g_m = 35 uS: 2 pi 1e7 * 0.2667 * 2.977e-15 * 48 / 35e-6
# = 0.06840 rad = 3.919 deg, less atan(1/100) = 0.573 deg at 40 dB.
def test_channel_lag_by_hand():
    assert op_points.channel_lag_deg(35e-6, 8, 6, 40.0) == pytest.approx(3.919 - 0.573, abs=0.01)


# cells/nq_gm.spice numbers its row dummies XMD1 to XMD22, and
# cells/nq_quad.spice XMD1 to XMD6.
DUMMIES = {f"MD{number}" for number in range(1, 23)}


def test_dummies_are_only_the_numbered_ones():
    devices = op_points.flatten(op_points.subcircuits())
    names = {op_points.short_name(device) for device in op_points.mos(devices) if op_points.dummy(device)}
    assert names == DUMMIES
    dump = next(device for device in op_points.mos(devices) if op_points.short_name(device) == "MDMP")
    assert op_points.must_saturate(dump)


# Every device added with the TRACK line and the trims on PG must be
# saturated, and only the sense and reference pairs are let off.
def test_new_devices_must_saturate():
    devices = op_points.mos(op_points.flatten(op_points.subcircuits()))
    names = {op_points.short_name(device) for device in devices}
    checked = {op_points.short_name(device) for device in devices if op_points.must_saturate(device)}

    assert {"MT", "PBD", "PBT", "PTF", "PTT", "PRD", "MDMP", "MCMT"} <= checked
    assert names - checked == {"MS1", "MS2", "MR1", "MR2"} | DUMMIES
