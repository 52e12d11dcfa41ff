"""Each device's share of the output common-mode error of nq_lpf at the low end of the VC window."""

import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit import ROOT, RunFailed, header, run
import offset_budget
from offset_budget import PAIR_SIGMA
import op_points
from op_points import flatten, mos, subcircuits

POINT = ("ff", -40, 3.6)
VC = 1.0
SHIFT_MV = 1.0
SEEDS = 40
TOLERANCE = 0.25  # rss of the shares against the samples' sigma, either way

DUT = f"""
vsupply vdd 0 {{vdd}}
vvc vc 0 {VC}
vinp inp 0 dc {VC} ac 0.5
vinn inn 0 dc {VC} ac 0.5 180
iref ibias 0 5u
xlpf vdd 0 inp inn outp outn vc ibias TOP
.control
op
let cm = 1e3*((v(outp) + v(outn))/2 - {VC})
echo "cm_error_mv = $&cm"
ac dec 50 100k 1g
let gdiff = db(v(outp) - v(outn))
meas ac gref find gdiff at=100k
let gcut = gref - 3.0103
meas ac fcut when gdiff=$&gcut
echo "fc_low_hz = $&fcut"
.endc
"""


# NETLIST

def netlist():
    """Every subcircuit of the cells as (its .subckt line, its instance lines)."""
    return {name: (f".subckt {name} {' '.join(ports)}", [" ".join(words) for words in lines])
            for name, (ports, lines) in subcircuits().items()}


def shifted(cells, cell, path, millivolts):
    """A copy of cell, named cell_s, in which the device at path (instance
    names below cell) sees its gate shifted by millivolts. Subcircuits on
    the way are copied too, so other instances of them are unchanged."""
    line, body = cells[cell]
    name, rest = path[0], path[1:]
    found = False
    lines = []
    for text in body:
        words = text.split()
        if words[0].lower() != name.lower():
            lines.append(text)
            continue
        found = True
        if rest:
            cells, child = shifted(cells, words[-1], rest, millivolts)
            lines.append(" ".join(words[:-1] + [child]))
        else:
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__") or "fet" not in words[5]:
                raise RunFailed(f"{cell}: {name} is not a transistor")
            gate = words[2]
            lines.append(" ".join(words[:2] + [f"{gate}__shift"] + words[3:]))
            lines.append(f"vshift_{name.lower()} {gate}__shift {gate} {millivolts}m")
    if not found:
        raise RunFailed(f"{cell}: no instance {name}")
    copy = f"{cell}_s"
    cells = dict(cells)
    cells[copy] = (line.replace(f".subckt {cell} ", f".subckt {copy} ", 1), lines)
    return cells, copy


def text(cells):
    return "\n".join(f"{line}\n" + "\n".join(body) + f"\n.ends {line.split()[1]}" for line, body in cells.values())


def devices():
    """Transistors of the filter that are not dummies, with their sigma of V_GS in mV."""
    found = [(device["path"], sigma(device)) for device in mos(flatten(subcircuits())) if not op_points.dummy(device)]
    if not found:
        raise RunFailed("no transistors in nq_lpf")
    return found


def sigma(device):
    area = float(device["parameters"]["W"]) * float(device["parameters"]["L"])
    return PAIR_SIGMA[offset_budget.kind(device)] / math.sqrt(2 * area)


# RUNS

def deck(cells, top, seed=None):
    lines = header(*POINT)
    lines = "\n".join(line for line in lines.split("\n") if "/cells/" not in line)
    if seed is not None:
        lines = lines.replace(f"sky130.lib.spice {POINT[0]}", f"sky130.lib.spice {POINT[0]}_mm")
        if f"{POINT[0]}_mm" not in lines:
            raise RunFailed("no mismatch section in the model header")
        lines += f"\n.option seed={seed}"
    return lines + "\n" + text(cells) + DUT.replace("TOP", top)


def figures(log, source):
    found = dict(re.findall(r"^(cm_error_mv|fc_low_hz) = (\S+)\s*$", log, re.M))
    if set(found) != {"cm_error_mv", "fc_low_hz"}:
        raise RunFailed(f"{source}: no cm_error_mv or fc_low_hz")
    try:
        values = float(found["cm_error_mv"]), float(found["fc_low_hz"])
    except ValueError:
        raise RunFailed(f"{source}: figures are not numbers") from None
    if not all(math.isfinite(value) for value in values) or values[1] <= 0:
        raise RunFailed(f"{source}: figures out of range")
    return values


def one(folder, name, cells, top, seed=None):
    log = run(folder / name, name, f"common-mode error of nq_lpf at {POINT} VC {VC} V", deck(cells, top, seed))
    return figures(log, folder / name / f"{name}.log")


# REPORT

def group(path):
    """Instances that differ only in a trailing unit number form one group."""
    return re.sub(r"_\d+$", "", path.removeprefix("xlpf."))


def shares(rows):
    """(group, devices, rss of contribution in mV, sensitivity of one device) by contribution, largest first."""
    groups = {}
    for path, sensitivity, deviation in rows:
        name = group(path)
        count, power, _ = groups.get(name, (0, 0.0, sensitivity))
        groups[name] = (count + 1, power + (sensitivity * deviation) ** 2, sensitivity)
    table = [(name, count, math.sqrt(power), first) for name, (count, power, first) in groups.items()]
    return sorted(table, key=lambda row: (-row[2], row[0]))


def agrees(estimate, sampled):
    return op_points.agrees(estimate, sampled, TOLERANCE)


def report(nominal, table, rss, samples):
    """nominal is the (error in mV, cutoff in Hz) of the run without mismatch."""
    errors = [error for error, _ in samples]
    cutoffs = [cutoff / 1e6 for _, cutoff in samples]
    spread = statistics.stdev(errors)
    fit = statistics.linear_regression(errors, cutoffs)
    process, temperature, supply = POINT
    lines = ["# Output common-mode error of nq_lpf at the low end of the VC window", "",
             f"Written by `make cmshare` (sim/lpf/cm_share.py) from the committed cells; do not edit. "
             f"{process}, {temperature} C, {supply} V, VC = {VC} V, both inputs at VC.", "",
             f"Without mismatch: error {nominal[0]:+.2f} mV, cutoff {nominal[1] / 1e6:.2f} MHz. Each device's gate was shifted by {SHIFT_MV:g} mV "
             "without mismatch; its share is the change of the error times its own sigma of V_GS. Groups "
             "join instances that differ only in a unit number, and the nq_gm rows name gm1 (xg1) and gm2 (xg2).", "",
             "| Group | Devices | Change per mV of one device (mV) | Share, 1 sigma (mV) |", "|---|---|---|---|"]
    lines += [f"| {name} | {count} | {first:+.3f} | {share:.2f} |" for name, count, share, first in table]
    lines += ["", f"Root sum of squares: {rss:.2f} mV. Sigma over {len(samples)} mismatch samples (seeds 1 to "
              f"{len(samples)}) at the same point: {spread:.2f} mV, mean {statistics.mean(errors):+.2f} mV, "
              f"largest {max(errors, key=abs):+.2f} mV.", "",
              f"Cutoff at VC = {VC} V over the same samples: mean {statistics.mean(cutoffs):.2f} MHz, "
              f"sigma {statistics.stdev(cutoffs):.2f} MHz, highest {max(cutoffs):.2f} MHz; "
              f"{sum(cutoff > 10 for cutoff in cutoffs)} of {len(cutoffs)} above 10 MHz. A straight line through "
              f"the samples gives {fit.slope:.4f} MHz of cutoff per mV of error and {fit.intercept:.2f} MHz at none "
              f"(correlation {statistics.correlation(errors, cutoffs):.4f})."]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/cmshare"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else None
    cells = netlist()
    listed = devices()
    nominal = one(folder, "nominal", cells, "nq_lpf")

    def shift(item):
        index, (path, deviation) = item
        moved, top = shifted(cells, "nq_lpf", path.split(".")[1:], SHIFT_MV)
        error, _ = one(folder, f"shift_{index}", moved, top)
        return path, (error - nominal[0]) / SHIFT_MV, deviation

    jobs = int(os.environ.get("JOBS", "3"))
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(shift, enumerate(listed)))
        samples = list(pool.map(lambda seed: one(folder, f"seed_{seed}", cells, "nq_lpf", seed), range(1, SEEDS + 1)))
    table = shares(rows)
    rss = math.sqrt(sum(share ** 2 for _, _, share, _ in table))
    text_out = report(nominal, table, rss, samples)
    if out:
        out.write_text(text_out)
    else:
        print(text_out, end="")
    spread = statistics.stdev([error for error, _ in samples])
    if not agrees(rss, spread):
        raise RunFailed(f"shares give {rss:.2f} mV but the samples {spread:.2f} mV")


if __name__ == "__main__":
    try:
        main()
    except RunFailed as failure:
        sys.exit(f"cm_share: {failure}")
