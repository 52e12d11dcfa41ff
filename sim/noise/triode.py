"""Thermal noise of the CMFB's deep-triode nfets, alone and inside nq_lpf."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "lpf"))
from kit import RunFailed, body, header, run, setting  # noqa: E402

HERE = Path(__file__).resolve().parent
FOUR_KT = 4 * 1.380649e-23 * 300.15  # 27 C
MU_COX = 88e-6  # A/V^2, nfet_g5v0d10v5 at tt 27 C, square-law fit of the plan
WIDTH, LENGTH = 1.26, 12.0  # um, MS1, MS2, MR1, MR2
TRIODE = ("xms1", "xms2", "xmr1", "xmr2")
SAMPLES = (1, 2, 3)
# Groups of nq_gm by instance name, and nq_cmfb as one with its tail and
# TRACK devices. The balance sources and the trims sit on PG. The row
# dummies (XMD1 to XMD22 of nq_gm, XMD1 to XMD6 of nq_quad) are off, with gate on source.
GROUPS = (("replicas", "xq.xmr"), ("replicas", "xq.xmc"), ("quad", "xq."), ("mirror", "xpm"), ("replicas", "xpcd"), ("cascodes", "xpc"), ("replicas", "xmr"),
          ("replicas", "xmc"), ("balance", "xpbd_"), ("balance", "xpbt_"), ("trims", "xmt_"),
          ("dummies", "xmd"))
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
DEVICE = re.compile(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+?(?:\.(\w+))? = (\S+)$", re.M)


# RUNS

def figures(log, source):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if not found:
        raise RunFailed(f"{source}: no figures")
    return found


def device(folder, name, gate, drain, width=WIDTH, length=LENGTH):
    # The last .param of a name wins, so the bias follows the deck's defaults.
    deck = header("tt", 27, 3.3) + body(HERE / "triode.sp")
    deck += f".param vgs={gate} vds={drain} width={width} length={length}\n"
    return figures(run(folder, name, f"triode device {name}", deck), folder / f"{name}.log")


def contributions(folder, name, vc, seed=None):
    """Operating point and each device's rms contribution to the differential
    and the common-mode output from 10 kHz to 10 MHz. A seed selects a
    mismatch sample."""
    kit = header("tt", 27, 3.3)
    if seed is not None:
        kit = re.sub(r"(sky130\.lib\.spice) tt$", r"\1 tt_mm", kit, flags=re.M) + f".option seed={seed}\n"
        if "tt_mm" not in kit:
            raise RunFailed("no tt_mm section in the model header")
    log = run(folder, name, f"contributions {name}", kit + body(HERE / "contributions.sp") + f".param vcset={vc}\n")
    return split_contributions(log, folder / f"{name}.log")


def split_contributions(log, source):
    head, marker, rest = log.partition("DIFFERENTIAL")
    differential, marker, common = rest.partition("COMMON MODE")
    if not marker:
        raise RunFailed(f"{source}: no differential and common-mode sections")
    parts = {}
    for mode, text in (("differential", differential), ("common", common)):
        total = re.search(r"^onoise_total = (\S+)$", text, re.M)
        if not total:
            raise RunFailed(f"{source}: no {mode} total")
        table = {"total": float(total[1])}
        for path, part, value in DEVICE.findall(text):
            table[f"{path}.{part}" if part else path] = float(value)
        parts[mode] = table
    return figures(head, source), parts


def to_move_one_percent(total, part):
    """Factor on the rms of `part` that raises `total` by 1 %."""
    return math.sqrt((1.01**2 - 1) * total**2 / part**2 + 1)


def cmfb(table):
    return math.sqrt(sum(value**2 for path, value in table.items() if path.startswith("xlpf.xcm.") and path.count(".") == 2))


def group(path):
    if path.startswith("xlpf.xcm."):
        return "nq_cmfb"
    inner = path.split(".", 2)[-1]
    for name, prefix in GROUPS:
        if inner.startswith(prefix):
            return name
    raise RunFailed(f"{path}: in no noise group")


def group_shares(table):
    """Each group's share of the output noise power, and the flicker share."""
    devices = {path: value for path, value in table.items() if path.startswith("xlpf.") and path.count(".") == 2}
    devices.update({path: value for path, value in table.items()
                    if path.startswith("xlpf.") and ".xq." in path and path.count(".") == 3})
    power = sum(value**2 for value in devices.values())
    if not power > 0:
        raise RunFailed("no device noise in the table")
    shares = {}
    for path, value in devices.items():
        shares[group(path)] = shares.get(group(path), 0.0) + value**2 / power
    flicker = sum(value**2 for path, value in table.items() if path.endswith(".1overf")) / power
    return shares, flicker


# HAND VALUES

def long_channel_factor(drain, saturation):
    """(2/3)(1 + e + e^2)/(1 + e) with e = 1 - V_DS/V_DSsat: 1 at V_DS = 0 and
    2/3 in saturation, the factor on 4kT g_ds0 of a long channel."""
    share = max(0.0, 1 - drain / saturation)
    return 2 / 3 * (1 + share + share**2) / (1 + share)


# REPORT

def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/noise")
    vc, _ = setting(folder, "tt", 27, 3.3)
    point, parts = contributions(folder, "nominal", vc)
    gate = point["outp_v"]
    cases = [("MS1 at its operating point", gate, point["sense_drain_v"], WIDTH, LENGTH),
             ("MR1 at its operating point", vc, point["reference_drain_v"], WIDTH, LENGTH),
             ("MS1 gate, V_DS = 1 mV", gate, 1e-3, WIDTH, LENGTH),
             ("MS1 gate, saturated", gate, 1.5, WIDTH, LENGTH),
             ("fully on, V_DS = 1 mV", 3.3, 1e-3, WIDTH, LENGTH),
             ("fully on, W = 4 um, L = 2 um (trim size)", 3.3, 1e-3, 4.0, 2.0)]

    print(f"# Deep-triode noise at tt, 27 C, 3.3 V, VC = {vc:.4f} V\n")
    print("Written by sim/noise/triode.py (`make triode`) from cells/*.spice; do not edit.\n")
    print("## One device, channel thermal noise at 10 MHz\n")
    print("| Case | V_GS (V) | V_DS (V) | V_DS / V_DSsat | g_ds0 (uS) | ngspice (pA/rtHz) | 4kT g_ds0 (pA/rtHz) "
          "| long-channel factor | ngspice / (factor 4kT g_ds0), power |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    thresholds = []
    for index, (name, vgs, vds, width, length) in enumerate(cases):
        found = device(folder, f"device_{index}", vgs, vds, width, length)
        still = device(folder, f"device_{index}_zero", vgs, 0.0, width, length)
        reference = math.sqrt(FOUR_KT * still["gds_s"])
        factor = long_channel_factor(vds, found["vdsat_v"])
        power = found["channel_a2_hz"]
        density = f"{1e12 * math.sqrt(power):.4f}" if power >= 0 else f"negative, {power:.3g} A^2/Hz"
        print(f"| {name} | {vgs:.4f} | {vds:.4g} | {vds / found['vdsat_v']:.3f} | {1e6 * still['gds_s']:.4g} "
              f"| {density} | {1e12 * reference:.4f} | {factor:.3f} | {power / (factor * reference**2):.3f} |")
        thresholds.append(found["vth_v"])
    square_law = MU_COX * WIDTH / LENGTH * (gate - thresholds[0])
    print(f"\ng_ds0 is the model's own g_ds at V_DS = 0 and the same V_GS, where 4kT g_ds0 must hold exactly. "
          f"For MS1 the square law gives mu C_ox (W/L)(V_GS - V_th) = {1e6 * square_law:.3f} uS "
          f"(mu C_ox = {1e6 * MU_COX:.0f} uA/V^2, V_th = {thresholds[0]:.3f} V from the model).\n")

    print("## Contributions to the output noise of nq_lpf, 10 kHz to 10 MHz\n")
    print("| Device | differential (nVrms) | of which channel (nVrms) | common mode (nVrms) |")
    print("| --- | --- | --- | --- |")
    differential, common = parts["differential"], parts["common"]
    for name in TRIODE:
        path = f"xlpf.xcm.{name}"
        print(f"| {name[1:].upper()} | {1e9 * differential[path]:.4g} | {1e9 * differential[path + '.id']:.4g} "
              f"| {1e9 * common[path]:.4g} |")
    print(f"| nq_cmfb, all devices | {1e9 * cmfb(differential):.4g} | | {1e9 * cmfb(common):.4g} |")
    print(f"| nq_lpf, all devices | {1e9 * differential['total']:.6g} | | {1e9 * common['total']:.6g} |")
    triode = math.sqrt(sum(differential[f"xlpf.xcm.{name}"] ** 2 for name in TRIODE))
    shares, flicker = group_shares(differential)
    common_shares, common_flicker = group_shares(common)
    print("\n| Group, both transconductors | Share of the differential output noise power "
          "| Share of the common-mode output noise power |")
    print("| --- | --- | --- |")
    for name in sorted(set(shares) | set(common_shares), key=lambda name: -shares.get(name, 0.0)):
        print(f"| {name} | {100 * shares.get(name, 0.0):.3g} % | {100 * common_shares.get(name, 0.0):.3g} % |")
    print(f"| flicker, every device | {100 * flicker:.3g} % | {100 * common_flicker:.3g} % |")
    print("\nThe balance sources (PBD, PBT) and the trims (MT) sit on PG, and the mirror group holds PM0 beside "
          "PM1 and PM2. nq_cmfb counts every one of its devices, the tail PTF and PTT and the TRACK line MREP and "
          "PRD among them.")
    print(f"\nThe noise of the four triode devices would have to be "
          f"{to_move_one_percent(differential['total'], triode):.3g} times its model value (in rms) "
          f"to raise the differential output noise by 1 %.\n")

    print("## Mismatch samples (tt_mm, fixed seeds), differential output\n")
    print("| Seed | V_OD (mV) | nq_cmfb (nVrms) | triode devices (nVrms) | nq_lpf (uVrms) | triode factor for +1 % |")
    print("| --- | --- | --- | --- | --- | --- |")
    for seed in SAMPLES:
        point, parts = contributions(folder, f"seed_{seed}", vc, seed)
        table = parts["differential"]
        triode = math.sqrt(sum(table[f"xlpf.xcm.{name}"] ** 2 for name in TRIODE))
        print(f"| {seed} | {1e3 * point['vod_v']:.3f} | {1e9 * cmfb(table):.4g} | {1e9 * triode:.4g} "
              f"| {1e6 * table['total']:.4g} | {to_move_one_percent(table['total'], triode):.3g} |")


if __name__ == "__main__":
    try:
        main()
    except RunFailed as error:
        sys.exit(f"triode: {error}")
