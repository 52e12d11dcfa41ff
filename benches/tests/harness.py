import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ac.sp"
TRAN_DECK = ROOT / "benches" / "tran.sp"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
POST = ROOT / "benches" / "tran_post.py"
SETTING_FILE = ROOT / "benches" / "setting.inc"
CASES = ROOT / "tests" / "cases" / "ac"
CONFIG = ROOT / "signoff" / "nq_lpf.toml"

WINDOW = ("window_cm_low_mv", "window_cm_high_mv", "window_cm_err_mv", "fc_min_mhz", "fc_max_mhz", "tune_ratio")
SETTING = ("vc_10mhz_v", "idd_ua", "gm1_us", "gac_pdiss", "excess_phase_deg", "excess_phase_signed_deg")
TUNED = WINDOW + ("dc_gain_db",) + SETTING
FALLBACK = WINDOW + ("dc_gain_db", "vc_fallback_v")

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
PROBLEM = re.compile(r"error|warning|singular matrix|failed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
MEASURE_FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\s.*\bfailed!$")


class BenchError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    if not path.is_file():
        raise BenchError(f"{path}: file missing")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def may_fail(config=CONFIG, name="ac"):
    benches = [bench for bench in read_toml(config).get("bench", []) if bench.get("name") == name]
    if len(benches) != 1:
        raise BenchError(f"{config}: {len(benches)} benches named {name}, expected 1")
    return set(benches[0].get("may_fail", []))


def row_figures(config=CONFIG, bench="ac"):
    tables = [read_toml(config)]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables.append(read_toml(ROOT / name))
    figures = set()
    for table in tables:
        for row in table.get("spec", []):
            owner, _, figure = row.get("figure", "").partition(".")
            if owner == bench:
                figures.add(figure)
    return figures


# RUN

def ngspice(stub, folder, deck=DECK):
    stub = Path(stub)
    if not stub.is_file():
        raise BenchError(f"{stub}: stub library missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    # The deck is included where it stands, so that its own .include of the
    # shared setting file is found beside it.
    (folder / "run.sp").write_text(f"* {deck.stem} bench on {stub.name}\n" + stub.read_text() + f'\n.include "{deck}"\n.end\n')

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        try:
            completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise BenchError(f"{folder}: ngspice is not on PATH") from None
    if completed.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {completed.returncode}")
    return log.read_text(errors="replace")


def post(folder):
    completed = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                               capture_output=True, text=True)
    if completed.returncode != 0:
        raise BenchError(f"{POST.name}: {completed.stderr.strip()}")
    return completed.stdout


# LOG

def check_log(text, source, allowed):
    for line in text.splitlines():
        line = line.strip()
        measure = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if measure and measure.group(1) in allowed:
            continue
        if PROBLEM.search(line):
            raise BenchError(f"{source}: {line}")


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: figure {name} is not finite: {value}")
        figures.setdefault(name, []).append(number)
    return figures


def single(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source}: no figure {name}")
    if len(figures[name]) != 1:
        raise BenchError(f"{source}: figure {name} printed {len(figures[name])} times")
    return figures[name][0]


def run_bench(stub, folder, expect=TUNED):
    text = ngspice(stub, folder)
    source = folder / "ngspice.log"
    check_log(text, source, may_fail())
    figures = read_figures(text, source)
    return {name: single(figures, name, source) for name in expect}, figures


def run_tran(stub, folder, expect):
    text = ngspice(stub, folder, TRAN_DECK)
    source = folder / "ngspice.log"
    check_log(text, source, may_fail(name="tran"))
    figures = read_figures(text + post(folder), source)
    return {name: single(figures, name, source) for name in expect}, figures


def run_offset(stub, folder, expect, deck=OFFSET_DECK):
    text = ngspice(stub, folder, deck)
    source = folder / "ngspice.log"
    check_log(text, source, may_fail(name="offset"))
    figures = read_figures(text, source)
    return {name: single(figures, name, source) for name in expect}, figures
