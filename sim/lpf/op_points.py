"""Operating points of nq_lpf, the saturation check at both VC window ends,
and three hand checks at tt 27 C, 3.3 V."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit import ROOT, RunFailed, header, run, setting

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sim" / "mc"))
import mc  # noqa: E402
import offset_budget  # noqa: E402
from bias.fit import hand_phase  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TRIODE = {"MS1", "MS2", "MR1", "MR2"}  # sense and reference pairs of nq_cmfb, in deep triode by design
TOLERANCE = 0.20
TOXE = 11.6e-9  # nfet_g5v0d10v5 and pfet_g5v0d10v5 models
FREQUENCY = 10e6
OFFSET_SAMPLES = 40
CONFIG = ROOT / "signoff" / "nq_lpf.toml"
MIM_AREA = 2e-15  # F per um^2, nominal, on the drawn side plus 0.15 um

DUT = """
vsupply vdd 0 {vdd}
vvc vc 0 VCNOW
vinp inp 0 VCNOW
vinn inn 0 VCNOW
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias nq_lpf
"""
QUANTITIES = ["id", "vds", "vdsat", "vgs", "vth", "gm", "cgg", "cgd", "cdg", "cdd", "cgso", "cgdo", "cgbo", "capbd"]


# NETLIST

def subcircuits():
    cells = {}
    for path in sorted((ROOT / "cells").glob("nq_*.spice")):
        for name, ports, text in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", path.read_text(), re.S | re.M):
            cells[name] = (ports.split(), [line.split() for line in text.split("\n") if line.startswith("X")])
    if "nq_lpf" not in cells:
        raise RunFailed("cells/nq_lpf.spice holds no nq_lpf")
    return cells


def flatten(cells, cell="nq_lpf", path="xlpf", nets=None):
    """Every kit device below a cell: instance path, model, parameters and nets in nq_lpf's names."""
    ports, lines = cells[cell]
    rename = dict(zip(ports, nets or ports))
    devices = []
    for words in lines:
        model = next(word for word in words[1:] if "=" not in word and (word in cells or word.startswith("sky130_fd_pr__")))
        terminals = words[1:words.index(model)]
        here = [rename.get(net, f"{path}.{net}") for net in terminals]
        name = f"{path}.{words[0].lower()}"
        if model in cells:
            devices += flatten(cells, model, name, here)
        else:
            parameters = dict(word.split("=") for word in words[words.index(model) + 1:])
            devices.append({"path": name, "model": model, "parameters": parameters, "nets": here})
    return devices


def mos(devices):
    return [device for device in devices if "fet" in device["model"]]


def label(device):
    return device["path"].removeprefix("xlpf.").replace(".", "/").upper().removeprefix("X").replace("/X", "/")


def short_name(device):
    return device["path"].rsplit(".", 1)[1].upper().removeprefix("X").split("_")[0]


# OPERATING POINT

def op_deck(devices, vc):
    lines = [DUT.replace("VCNOW", f"{vc:.6f}"), ".control", "op"]
    for number, device in enumerate(mos(devices)):
        inner = device["model"].replace("sky130_fd_pr__", "msky130_fd_pr__")
        for quantity in QUANTITIES:
            lines.append(f"let q = @m.{device['path']}.{inner}[{quantity}]")
            lines.append(f'echo "d{number}_{quantity} = $&q"')
    for node in ["outp", "outn", "vc"]:
        lines.append(f"let q = v({node})")
        lines.append(f'echo "node_{node} = $&q"')
    lines.append("let q = -i(vsupply)")
    lines.append('echo "node_idd = $&q"')
    lines.append(".endc")
    return "\n".join(lines)


def parse(log, devices):
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)
              if re.fullmatch(r"[-+0-9.eE]+", value)}
    points = []
    for number, device in enumerate(mos(devices)):
        row = {}
        for quantity in QUANTITIES:
            key = f"d{number}_{quantity}"
            if key not in values:
                raise RunFailed(f"no {quantity} for {device['path']} in the operating point")
            row[quantity] = values[key]
        row["margin"] = abs(row["vds"]) - abs(row["vdsat"])
        points.append(row)
    for node in ["outp", "outn", "vc", "idd"]:
        if f"node_{node}" not in values:
            raise RunFailed(f"no {node} in the operating point")
    return points, {node: values[f"node_{node}"] for node in ["outp", "outn", "vc", "idd"]}


def dummy(device):
    return re.fullmatch(r"MD\d+", short_name(device)) is not None


def must_saturate(device):
    return short_name(device) not in TRIODE and not dummy(device)


def least_margin(devices, points):
    """The saturated device with the least V_DS - V_DSAT, and that margin."""
    pairs = [(row["margin"], label(device)) for device, row in zip(mos(devices), points) if must_saturate(device)]
    if not pairs:
        raise RunFailed("no device that must be saturated")
    return min(pairs)


def worst(results):
    """The point with the least margin of a list of (point, margin)."""
    if not results:
        raise RunFailed("no operating points")
    return min(results, key=lambda result: result[1])


# HAND CHECKS

def mim_capacitance(device):
    width, length = float(device["parameters"]["W"]), float(device["parameters"]["L"])
    return MIM_AREA * (width + 0.15) * (length + 0.15)


def output_capacitance(devices, points, node="OUTP"):
    """Capacitance of one output from the MIM units and the devices' operating-point capacitances."""
    total = sum(mim_capacitance(device) for device in devices if "cap_mim" in device["model"] and node in device["nets"])
    for device, row in zip(mos(devices), points):
        drain, gate = device["nets"][0] == node, device["nets"][1] == node
        if gate and drain:
            total += row["cgg"] + row["cgd"] + row["cdg"] + row["cdd"] + row["cgso"] + row["cgbo"] + row["capbd"]
        elif gate:
            total += row["cgg"] + row["cgso"] + row["cgdo"] + row["cgbo"]
        elif drain:
            total += row["cdd"] + row["cgdo"] + row["capbd"]
    return total


def quad_transconductance(devices, points, transconductor="xlpf.xg2"):
    """gm of one transconductor, half the summed gm of its four quad devices."""
    quad = [row["gm"] for device, row in zip(mos(devices), points) if device["path"].startswith(f"{transconductor}.xq.")
            and short_name(device) in {"M1", "M2", "M3", "M4"}]
    if len(quad) != 4:
        raise RunFailed(f"found {len(quad)} quad devices in {transconductor}, not 4")
    return sum(quad) / 2, quad


def channel_lag_deg(gm_device, width, length, dc_gain_db):
    """The bias study's channel-charge lag of one device (width and length in
    um), less the lead of the integrator's finite DC gain."""
    lead = math.degrees(math.atan(10 ** (-dc_gain_db / 20)))
    return -hand_phase(TOXE, width, length, gm_device, FREQUENCY) - lead


def agrees(hand, simulated, tolerance=TOLERANCE):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated == 0:
        return False
    return abs(hand / simulated - 1) <= tolerance


def simulated_offset(samples=OFFSET_SAMPLES):
    """Sample sigma of vos_mv from the offset bench at tt, 27 C, 3.3 V."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "offset", "--corner", "tt", "--schematic",
               "--samples", str(samples)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunFailed("signoff is not on PATH") from None
    try:
        # signoff sim exits 1 on a missed row as well as on a voided run.
        missed = mc.missed_rows(done.stdout + done.stderr, " ".join(command))
        if done.returncode != 0 and not missed:
            raise RunFailed(f"{' '.join(command)} exited with {done.returncode}")
        folder = ROOT / "build" / "signoff" / f"{CONFIG.stem}.sim.offset" / "spec" / "offset"
        bench = mc.find_bench(mc.read_config(CONFIG), "offset")
        values, _ = mc.collect(mc.sample_folders(folder, "tt", None, samples), bench, "vos_mv")
        return mc.summarize(values["vos_mv"]), " ".join(command)
    except mc.McError as error:
        raise RunFailed(str(error)) from None


def offset_section(devices, points, summary, command):
    rows = offset_budget.budget(mos(devices), points)
    hand = offset_budget.total_sigma(rows)
    good = offset_budget.agrees(hand, summary.sigma)
    lines = ["## Offset budget at tt, 27 C, 3.3 V", "",
             "Each group adds (g_side / gm1) sigma_pair(A_side) to the input offset, where A_side is the gate area of "
             "one side, g_side its summed gm and gm1 the input transconductance (half the summed gm of gm1's quad "
             f"devices). The pair sigma is {offset_budget.PAIR_SIGMA['nfet']} mV um / sqrt(WL) for the nfets and "
             f"{offset_budget.PAIR_SIGMA['pfet']} mV um / sqrt(WL) for the pfets. Only the quad and the output side of "
             "the mirror (PM1, PM2) are counted. The replicas, PM0, the trims and the balance sources act on PG and "
             "move both outputs together, and the output cascodes are left out. "
             f"The simulated sigma is that of vos_mv over {summary.count} samples of `{command}`.", "",
             "| Transconductor | Group | A_side (um^2) | sigma_pair (mV) | g_side / gm1 | Input sigma (mV) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['transconductor']} | {row['group']} | {row['area']:.1f} | {row['pair_mv']:.3f} | "
                     f"{row['ratio']:.3f} | {row['sigma_mv']:.3f} |")
    lines += ["", "| Filter | Hand | Simulated | Ratio | Within a factor of 1.5 |", "| --- | --- | --- | --- | --- |",
              f"| sigma (mV) | {hand:.2f} | {summary.sigma:.2f} | {hand / summary.sigma:.3f} | {'yes' if good else 'NO'} |",
              f"| 3 sigma (mV) | {3 * hand:.1f} | {3 * summary.sigma:.1f} | | |",
              f"| mean (mV) | 0 | {summary.mean:.2f} | | |", ""]
    return lines, good


# REPORT

def table(devices, points, nodes, title):
    lines = [f"### {title}", "", f"Outputs {nodes['outp']:.3f} V and {nodes['outn']:.3f} V, supply current "
             f"{1e6 * nodes['idd']:.1f} uA.", "",
             "| Device | Total W (um) | L (um) | nf | I_D (uA) | V_GS (V) | V_DS (V) | V_DSAT (V) | V_DS - V_DSAT (V) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for device, row in zip(mos(devices), points):
        if dummy(device):
            continue
        parameters = device["parameters"]
        note = " (triode sense or reference)" if short_name(device) in TRIODE else ""
        lines.append(f"| {label(device)} | {parameters['W']} | {parameters['L']} | {parameters['nf']} | "
                     f"{1e6 * abs(row['id']):.2f} | {abs(row['vgs']):.3f} | {abs(row['vds']):.3f} | {abs(row['vdsat']):.3f} | "
                     f"{row['margin']:.3f}{note} |")
    return lines + [""]


def operating_point(devices, runs, name, point, vc):
    log = run(runs / name, "op", f"operating point at {point} VC = {vc:.4f} V", header(*point) + op_deck(devices, vc))
    return parse(log, devices)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/op"
    devices = flatten(subcircuits())
    nominal = ("tt", 27, 3.3)
    ends = [(vc, (process, temperature, 3.0)) for vc in (1.6, 1.0) for temperature in (-40, 125) for process in CORNERS]

    with ThreadPoolExecutor(8) as pool:
        offset_job = pool.submit(simulated_offset)
        setting_job = pool.submit(setting, runs / "setting", *nominal)
        end_jobs = [pool.submit(operating_point, devices, runs, f"{process}_{temperature}_{supply}_{vc}", (process, temperature, supply), vc)
                    for vc, (process, temperature, supply) in ends]
        vc_nominal, ac_log = setting_job.result()
        nominal_points, nominal_nodes = operating_point(devices, runs, "nominal", nominal, vc_nominal)
        end_results = [job.result() for job in end_jobs]
        offset_summary, offset_command = offset_job.result()

    out = ["# Operating points of nq_lpf", "",
           "Written by sim/lpf/op_points.py (`make oppoint`) from cells/*.spice; do not edit.", ""]

    # SATURATION AT THE WINDOW ENDS
    out += ["## Saturation at the VC window ends, VDD = 3.0 V", "",
            "Inputs and VC at the same voltage. The least V_DS - V_DSAT over every device that must be saturated "
            "(all but the dummies and the triode sense and reference pairs of nq_cmfb).", "",
            "| VC (V) | Temperature (C) | Corner | Output common mode (V) | Least V_DS - V_DSAT (V) | Device |",
            "| --- | --- | --- | --- | --- | --- |"]
    worst_by_end = {}
    for (vc, (process, temperature, supply)), (points, nodes) in zip(ends, end_results):
        margin, where = least_margin(devices, points)
        common = (nodes["outp"] + nodes["outn"]) / 2
        out.append(f"| {vc} | {temperature} | {process} | {common:.3f} | {margin:.3f} | {where} |")
        worst_by_end.setdefault(vc, []).append(((vc, process, temperature, supply, points, nodes), margin))
    out.append("")

    # DETAIL TABLES
    out += ["## Operating points", ""]
    out += table(devices, nominal_points, nominal_nodes, f"tt, 27 C, 3.3 V, at the 10 MHz setting VC = {vc_nominal:.4f} V")
    for vc in (1.6, 1.0):
        (vc, process, temperature, supply, points, nodes), margin = worst(worst_by_end[vc])
        out += table(devices, points, nodes, f"{process}, {temperature} C, {supply} V, VC = {vc} V (least margin of this window end)")

    # HAND CHECKS
    gm, quad = quad_transconductance(devices, nominal_points)
    capacitance = output_capacitance(devices, nominal_points)
    cutoff_hand = gm / (2 * math.pi * capacitance)
    dc_gain = float(re.search(r"^dc_gain_db\s*=\s*(\S+)", ac_log, re.M)[1])
    phase = float(re.search(r"^excess_phase_signed_deg = (\S+)", ac_log, re.M)[1])
    quad_device = next(device for device in mos(devices) if device["path"] == "xlpf.xg2.xq.xm1")
    width = float(quad_device["parameters"]["W"])
    length = float(quad_device["parameters"]["L"])
    lag_hand = channel_lag_deg(sum(quad) / 4, width, length, dc_gain)
    checks = [("cutoff", cutoff_hand / 1e6, FREQUENCY / 1e6, "MHz"), ("integrator phase lag", lag_hand, -phase, "deg")]
    out += ["## Hand checks at tt, 27 C, 3.3 V", "",
            f"gm of gm2 from its quad devices is {1e6 * gm:.2f} uS, and one output holds {1e15 * capacitance:.0f} fF "
            f"(MIM units, the CMFB's averaging unit, gates and drains from the operating point). The ac bench's own "
            f"bisection put the -3 dB point at 10 MHz at this VC. The lag estimate is omega (4/15) C_ox W L / g_m of one "
            f"quad device ({1e6 * sum(quad) / 4:.2f} uS) less atan of the reciprocal DC gain ({dc_gain:.1f} dB), "
            f"against the ac bench's excess_phase_signed_deg.", "",
            "| Figure | Hand | Simulated | Ratio | Within 20 % |", "| --- | --- | --- | --- | --- |"]
    failed = 0
    for name, hand, simulated, unit in checks:
        good = agrees(hand, simulated)
        failed += not good
        out.append(f"| {name} ({unit}) | {hand:.3f} | {simulated:.3f} | {hand / simulated:.3f} | {'yes' if good else 'NO'} |")
    offset_lines, offset_good = offset_section(devices, nominal_points, offset_summary, offset_command)
    out += [""] + offset_lines
    print("\n".join(out))
    if failed:
        sys.exit(f"op_points: {failed} hand check(s) outside {TOLERANCE:.0%}")
    if not offset_good:
        sys.exit(f"op_points: hand offset sigma outside a factor of {offset_budget.TOLERANCE} of the simulated one")


if __name__ == "__main__":
    try:
        main()
    except RunFailed as error:
        sys.exit(f"op_points: {error}")
