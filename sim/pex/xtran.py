import argparse
import glob
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/nq_lpf.toml"
CELLS = ["nq_gm", "nq_cmfb"]
FIGURES = ["thd_db", "hd2_db", "cm_settle_ns", "fc_xcheck_pct", "startup_us"]
FALLBACK_CUTOFF = "fallback_fc_ac_mhz"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class XtranError(Exception):
    pass


def swap_subckt(cells, extracted, name):
    """The cells text with the subcircuit `name` taken from `extracted`."""

    def span(text, where):
        start = re.search(rf"^\.subckt {name}\b", text, re.M | re.I)
        if not start:
            raise XtranError(f"no .subckt {name} in {where}")
        end = re.compile(rf"^\.ends\b.*$", re.M | re.I).search(text, start.end())
        if not end:
            raise XtranError(f"no .ends after .subckt {name} in {where}")
        return start.start(), end.end()

    start, end = span(cells, "the bench's cells")
    own_start, own_end = span(extracted, "the extracted netlist")
    if re.search(rf"^\.subckt {name}\b", cells[end:], re.M | re.I):
        raise XtranError(f"two definitions of {name} in the bench's cells")
    return cells[:start] + extracted[own_start:own_end] + cells[end:]


def swap_subckts(cells, extracted):
    """The cells text with every subcircuit of `extracted` (name to netlist) swapped in."""
    for name, netlist in extracted.items():
        cells = swap_subckt(cells, netlist, name)
    return cells


def number(values, name, where):
    try:
        value = float(values[name])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise XtranError(f"{where}: {name} = {values[name]} is not a finite number")
    return value


def figures(text, where):
    """(figures, None) of a run, or (None, cutoff) of one that found no 10 MHz
    setting and printed every figure as fallback_; cutoff is None if not printed."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    fallback = any(name.startswith("fallback_") for name in values)
    names = [f"fallback_{name}" for name in FIGURES] if fallback else FIGURES
    missing = [name for name in names if name not in values]
    if missing:
        raise XtranError(f"{where}: no {', '.join(missing)}")
    if fallback and any(name in values for name in FIGURES):
        raise XtranError(f"{where}: figures and fallback figures together")
    numbers = {name: number(values, name, where) for name in names}
    if not fallback:
        return numbers, None
    return None, number(values, FALLBACK_CUTOFF, where) if FALLBACK_CUTOFF in values else None


def row(tag, label, run):
    numbers, cutoff = run
    if numbers is not None:
        cells = [f"{numbers[name]:.4g}" for name in FIGURES]
    else:
        cells = ["no setting" + ("" if cutoff is None else f", fallback cutoff {cutoff:.4g} MHz")]
        cells += [""] * (len(FIGURES) - 1)
    return f"| {tag} | {label} | " + " | ".join(cells) + " |"


def run_point(point, out, extracted, core):
    corner, temp, vdd = point.split(",")
    tag = f"{corner}_{temp}_{vdd}"
    base = out / tag
    shutil.rmtree(base, ignore_errors=True)

    # schematic run through signoff, which leaves the deck and its cells
    command = ["signoff", "sim", CONFIG, "tran", "--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd}",
               "--schematic", "--out", str(base / "schematic")]
    if core is not None:
        command = ["taskset", "-c", core] + command
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{tag}.schematic.txt").write_text(result.stdout + result.stderr)
    folders = glob.glob(str(base / "schematic" / "spec" / "tran" / "*"))
    failed = XtranError(f"{tag}: signoff sim failed, see {out / (tag + '.schematic.txt')}")
    if len(folders) != 1 or not (Path(folders[0]) / "post.log").is_file():
        raise failed
    source = Path(folders[0])
    schematic = figures((source / "post.log").read_text(), f"{tag} schematic post.log")

    # A run without a setting leaves the rows unmeasured, and signoff sim exits 1 for it.
    if result.returncode != (0 if schematic[0] is not None else 1):
        raise failed

    # the same deck with the extracted cells
    folder = base / "extracted"
    folder.mkdir(parents=True)
    deck = (source / "run.sp").read_text().replace(str(source), str(folder))
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(swap_subckts((source / "cells.spice").read_text(), extracted))
    shutil.copy(base / "schematic" / "spice" / ".spiceinit", folder / ".spiceinit")
    command = ["ngspice", "-b", "run.sp"]
    if core is not None:
        command = ["taskset", "-c", core] + command
    with open(folder / "run.log", "w") as log:
        ngspice = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if ngspice.returncode != 0:
        raise XtranError(f"{tag}: ngspice failed on the extracted deck, see {folder / 'run.log'}")
    post = subprocess.run([sys.executable, "benches/tran_post.py"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise XtranError(f"{tag}: tran_post.py failed on the extracted deck, see {folder / 'post.log'}")
    return tag, schematic, figures(post.stdout, f"{tag} extracted post.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tran bench with the extracted nq_gm and nq_cmfb in the schematic nq_lpf.")
    parser.add_argument("out", help="run folder")
    parser.add_argument("extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("points", nargs="+", help="CORNER,TEMP,VDD")
    parser.add_argument("--core", help="CPU to pin each run to")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        extracted = {name: (Path(args.extracted) / f"{name}.spice").read_text() for name in CELLS}
        rows = [run_point(point, out, extracted, args.core) for point in args.points]
    except (XtranError, OSError) as error:
        print(f"xtran: {error}", file=sys.stderr)
        return 1

    print("| Point | Netlist | " + " | ".join(FIGURES) + " |")
    print("| --- | --- | " + " | ".join("---" for _ in FIGURES) + " |")
    for tag, schematic, extracted_run in rows:
        print(row(tag, "schematic", schematic))
        print(row(tag, "extracted " + " and ".join(CELLS), extracted_run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
