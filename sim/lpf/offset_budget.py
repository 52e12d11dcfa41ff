"""Input offset of nq_lpf by hand, group by group, from the operating point."""

import math

from kit import RunFailed

# Pair sigma of V_GS in mV um, the plan's device table (30 kit samples at
# 2, 6 and 12 um squares)
PAIR_SIGMA = {"nfet": 12.5, "pfet": 18.5}

# Sides of every group whose current reaches one output only, as instance
# names inside one nq_gm. The replicas, PM0 and the trims and balance
# sources all act on PG, so their mismatch moves both outputs together and
# adds no input offset. The output cascodes are left out, because their
# mismatch reaches the output divided by their own intrinsic gain.
GROUPS = {
    "quad": (("xq.xm1", "xq.xm4"), ("xq.xm2", "xq.xm3")),
    "mirror": (("xpm2_1", "xpm2_2"), ("xpm1_1", "xpm1_2")),
}
TRANSCONDUCTORS = ("xlpf.xg1", "xlpf.xg2")
TOLERANCE = 1.5  # hand against simulated sigma, either way


def kind(device):
    for name in PAIR_SIGMA:
        if name in device["model"]:
            return name
    raise RunFailed(f"{device['path']}: no pair sigma for {device['model']}")


def side(devices, points, transconductor, names):
    """Gate area (um^2), summed gm and kind of one side of a group."""
    found = [(device, row) for device, row in zip(devices, points)
             if device["path"].removeprefix(transconductor + ".") in names and device["path"].startswith(transconductor + ".")]
    if len(found) != len(names):
        raise RunFailed(f"{transconductor}: found {len(found)} of the devices {', '.join(names)}")
    kinds = {kind(device) for device, _ in found}
    if len(kinds) != 1:
        raise RunFailed(f"{transconductor}: {', '.join(names)} mix device kinds")
    area = sum(float(device["parameters"]["W"]) * float(device["parameters"]["L"]) for device, _ in found)
    return area, sum(row["gm"] for _, row in found), kinds.pop()


def budget(devices, points):
    """One row per group and transconductor: the input sigma it adds in mV.

    A side of gate area A with transconductance g adds a current g dVth, and
    the filter refers the difference of the two sides to its input through
    gm1, which is 2 g_q for a quad device of gm1. So a group adds
    (g / 2 g_q) sigma_pair(A) to the input.
    """
    quad_gm = [row["gm"] for device, row in zip(devices, points)
               if device["path"] in {f"{TRANSCONDUCTORS[0]}.xq.xm{number}" for number in range(1, 5)}]
    if len(quad_gm) != 4 or min(quad_gm) <= 0:
        raise RunFailed(f"gm1 quad: {len(quad_gm)} devices, gm {quad_gm}")
    input_gm = sum(quad_gm) / 2

    rows = []
    for transconductor in TRANSCONDUCTORS:
        for group, sides in GROUPS.items():
            measured = [side(devices, points, transconductor, names) for names in sides]
            areas = {area for area, _, _ in measured}
            if len(areas) != 1:
                raise RunFailed(f"{transconductor} {group}: sides of unequal area {sorted(areas)}")
            area, _, device_kind = measured[0]
            gm = sum(gm for _, gm, _ in measured) / 2
            pair = PAIR_SIGMA[device_kind] / math.sqrt(area)
            rows.append({"transconductor": transconductor.removeprefix("xlpf.x").upper(), "group": group,
                         "area": area, "pair_mv": pair, "ratio": gm / input_gm, "sigma_mv": gm / input_gm * pair})
    return rows


def total_sigma(rows):
    if not rows:
        raise RunFailed("empty offset budget")
    return math.sqrt(sum(row["sigma_mv"] ** 2 for row in rows))


def agrees(hand, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        return False
    return 1 / tolerance <= hand / simulated <= tolerance
