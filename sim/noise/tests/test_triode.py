import pytest

import op_points
import triode
from kit import RunFailed

LOG = """vod_v = 0
outp_v = 1.1859
DIFFERENTIAL
onoise_total = 1.9e-04
onoise_total.m.xlpf.xcm.xms1.msky130_fd_pr__nfet_g5v0d10v5 = 5e-09
onoise_total.m.xlpf.xcm.xms1.msky130_fd_pr__nfet_g5v0d10v5.id = 2e-11
onoise_total.m.xlpf.xcm.xmr1.msky130_fd_pr__nfet_g5v0d10v5 = 1.2e-08
onoise_total.m.xlpf.xg1.xq.xm1.msky130_fd_pr__nfet_g5v0d10v5 = 3.7e-05
COMMON MODE
onoise_total = 4.2e-04
onoise_total.m.xlpf.xcm.xms1.msky130_fd_pr__nfet_g5v0d10v5 = 1.3e-04
"""


def test_long_channel_factor():
    assert triode.long_channel_factor(0.0, 0.32) == 1
    assert triode.long_channel_factor(0.169, 0.32) == pytest.approx(0.767, abs=1e-3)
    assert triode.long_channel_factor(0.32, 0.32) == pytest.approx(2 / 3)
    assert triode.long_channel_factor(1.5, 0.32) == pytest.approx(2 / 3)


# A part of a tenth of the total adds 0.5 % of power, so it must grow by
# sqrt(1 + 0.0201/0.01) = 1.735 to add 1 % of rms.
def test_factor_to_move_one_percent():
    assert triode.to_move_one_percent(1.0, 0.1) == pytest.approx(1.7349, abs=1e-4)
    assert triode.to_move_one_percent(1.0, 1e-3) == pytest.approx(141.78, abs=0.01)


def test_contributions_are_split_by_output():
    point, parts = triode.split_contributions(LOG, "log")

    assert point == {"vod_v": 0.0, "outp_v": 1.1859}
    assert parts["differential"]["total"] == 1.9e-4
    assert parts["differential"]["xlpf.xcm.xms1.id"] == 2e-11
    assert parts["common"]["xlpf.xcm.xms1"] == 1.3e-4
    assert "xlpf.xcm.xmr1" not in parts["common"]


# The CMFB total adds its own devices in power, and neither their parts
# nor the transconductors' devices.
def test_cmfb_total_adds_its_devices_only():
    _, parts = triode.split_contributions(LOG, "log")

    assert triode.cmfb(parts["differential"]) == pytest.approx(13e-9)


@pytest.mark.parametrize("cut", ["COMMON MODE", "onoise_total = 4.2e-04\n", "DIFFERENTIAL"])
def test_missing_section_or_total_fails(cut):
    with pytest.raises(RunFailed):
        triode.split_contributions(LOG.replace(cut, ""), "log")


# 3^2 + 4^2 = 25 in all, of which the trims' flicker is 2^2.
def test_group_shares():
    table = {"total": 5.0, "xlpf.xg1.xq.xm1": 3.0, "xlpf.xg1.xq.xm1.id": 3.0, "xlpf.xg2.xmt_1": 4.0,
             "xlpf.xg2.xmt_1.1overf": 2.0, "xlpf.xg2.xmt_1.id": 3.4641, "xlpf.xcm.xms1": 0.0}
    shares, flicker = triode.group_shares(table)

    assert shares == pytest.approx({"quad": 0.36, "trims": 0.64, "nq_cmfb": 0.0})
    assert flicker == pytest.approx(0.16)


def test_cascode_bias_diode_is_a_replica():
    assert triode.group("xlpf.xg1.xpcd") == "replicas"
    assert triode.group("xlpf.xg1.xpc1_2") == "cascodes"


@pytest.mark.parametrize("path, name", [
    ("xlpf.xg1.xpbd_2", "balance"), ("xlpf.xg2.xpbt_12", "balance"), ("xlpf.xg1.xmt_4", "trims"),
    ("xlpf.xg2.xpm0_1", "mirror"), ("xlpf.xg1.xmra", "replicas"), ("xlpf.xg1.xq.xmra", "replicas"), ("xlpf.xg2.xq.xmcb", "replicas"),
    ("xlpf.xg2.xq.xm3", "quad"), ("xlpf.xcm.xptf", "nq_cmfb"),
    ("xlpf.xcm.xptt_6", "nq_cmfb"), ("xlpf.xcm.xprd_1", "nq_cmfb"), ("xlpf.xcm.xmrep", "nq_cmfb")])
def test_new_devices_find_their_group(path, name):
    assert triode.group(path) == name


# The balance sources and trims on the outputs are gone, and their old names
# must not be taken for the new ones.
@pytest.mark.parametrize("path", ["xlpf.xg1.xpbp_1", "xlpf.xg2.xpbn_2", "xlpf.xg1.xmtp_1", "xlpf.xg2.xmtn_2"])
def test_old_names_are_in_no_group(path):
    with pytest.raises(RunFailed, match="in no noise group"):
        triode.group(path)


def test_every_device_of_the_cells_has_a_group():
    devices = op_points.mos(op_points.flatten(op_points.subcircuits()))
    names = {triode.group(device["path"]) for device in devices}

    assert names == {"quad", "mirror", "replicas", "cascodes", "balance", "trims", "dummies", "nq_cmfb"}


def test_device_in_no_group_fails():
    with pytest.raises(RunFailed, match="in no noise group"):
        triode.group_shares({"xlpf.xg1.xnew": 1.0})
