import csv
import math
import os
import re
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "sim" / "bias" / "device.sp"
RUNS = ROOT / "build" / "bias" / "runs"
SCAN = ROOT / "build" / "bias" / "scan"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

GATE_START = 0.4  # V
GATE_STEP = 0.01  # V
SWEEP_POINTS = 181
FIGURES = ("gm", "gds", "id", "w", "l", "nf", "phase_deg")
OUTPUTS = ("device.sp", "ngspice.log", "bsim4v5.out")

SCAN_WIDTHS = (1.5, 2.0, 2.5, 2.9, 3.5, 4.0, 5.0, 5.8)  # um per finger
SCAN_LENGTH = 5.8  # um
FINGER_BINNING = ".option wnflag=1"


class RunError(Exception):
    pass


# DEVICES

@dataclass(frozen=True)
class Device:
    name: str
    finger_width: float  # um
    length: float  # um
    fingers: int

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def instance(self):
        return "x" + self.name


DEVICES = (
    Device("small", 1.5, 3.0, 2),
    Device("quad", 2.9, 5.8, 2),
    Device("large", 5.0, 10.0, 2),
)


@dataclass(frozen=True)
class ModelCheck:
    instance: str
    model: str
    message: str


@dataclass
class DeviceRun:
    device: Device
    gate_voltage: np.ndarray  # V
    drain_current: np.ndarray  # A
    gm: float  # S
    gds: float  # S
    operating_current: float  # A
    phase: float  # deg
    toxe: float  # m
    model: str
    checks: tuple


@dataclass
class Run:
    corner: str
    temperature: int
    folder: Path
    devices: dict

    @property
    def checks(self):
        return [(name, message) for name, result in self.devices.items() for message in result.checks]


# LOG CHECKS

CHECK_HEAD = re.compile(r"^Checking parameters for BSIM [\d.]+ model (\S+)$")
PCLM = re.compile(r"^Fatal: Pclm = \S+ is not positive\.$")
ABORTED = re.compile(r"^\w+ simulation\(s\) aborted$")
CHECK_ABORT = (
    re.compile(r"^Fatal error: detected during BSIM4v5\.5\.0 parameter checking for$"),
    re.compile(r"^model \S+ of device instance \S+$"),
    re.compile(r"^doAnalyses: no such parameter on this device or parameter is missing$"),
)
PROBLEM = re.compile(r"(^|[^_a-z])error|singular matrix|failed", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SHOWMOD_MODEL = re.compile(r"^model\s+(\S+)$")
SHOWMOD_TOXE = re.compile(r"^toxe\s+(\S+)$")


def model_checks(text, source):
    checks = []
    model = None
    for line in text.splitlines():
        line = line.strip()
        head = CHECK_HEAD.match(line)
        if head:
            model = head.group(1)
        elif line.startswith("Fatal:"):
            if model is None:
                raise RunError(f"{source}: model check line with no model before it: {line}")
            instance, _, bin_name = model.rpartition(":")
            check = ModelCheck(instance, bin_name, line)
            if check not in checks:
                checks.append(check)
    return checks


def check_log(text, source):
    checks = model_checks(text, source)
    for check in checks:
        if not PCLM.match(check.message):
            raise RunError(f"{source}: model check of {check.instance} ({check.model}): {check.message}")

    aborted = []
    for line in text.splitlines():
        line = line.strip()
        if ABORTED.match(line):
            aborted.append(line)
        elif checks and any(pattern.match(line) for pattern in CHECK_ABORT):
            continue
        elif PROBLEM.search(line):
            raise RunError(f"{source}: {line}")

    # Only the throwaway op may abort, and only on a model check.
    expected = ["op simulation(s) aborted"] if checks else []
    if aborted != expected:
        found = "; ".join(aborted) or "none"
        raise RunError(f"{source}: aborted analyses {found}, expected {len(expected)}")
    return checks


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise RunError(f"{source}: figure {name} printed twice")
        figures[name] = number(value, f"{source}: figure {name}")
    return figures


def read_oxides(text, source):
    oxides = {}
    model = None
    for line in text.splitlines():
        line = line.strip()
        head = SHOWMOD_MODEL.match(line)
        toxe = SHOWMOD_TOXE.match(line)
        if head:
            model = head.group(1)
        elif toxe:
            if model is None:
                raise RunError(f"{source}: toxe with no model before it")
            value = float(toxe.group(1))
            if not (math.isfinite(value) and value > 0):
                raise RunError(f"{source}: toxe of {model} is {toxe.group(1)}")
            instance, _, bin_name = model.rpartition(":")
            oxides[instance] = (bin_name, value)
            model = None
    return oxides


def read_sweep(path, points=SWEEP_POINTS):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: data file missing")
    text = path.read_text()
    if not text.strip():
        raise RunError(f"{path}: data file empty")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RunError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{path}:{number}: value is not finite: {line.strip()}")
        rows.append(row)
    if len(rows) != points:
        raise RunError(f"{path}: {len(rows)} points, expected {points}")

    data = np.array(rows)
    grid = GATE_START + GATE_STEP * np.arange(points)
    if np.max(np.abs(data[:, 0] - grid)) > 1e-6:
        raise RunError(f"{path}: gate voltages are off the sweep from {GATE_START} V in {GATE_STEP} V steps")
    return data[:, 0], data[:, 1]


# RUNS

def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set; it must name the kit folder")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise RunError(f"no model library at {path}")
    return path


def check_corner(corner):
    if corner not in CORNERS:
        raise RunError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


def ngspice(folder, deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            completed = subprocess.run(
                ["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment
            )
        except FileNotFoundError:
            raise RunError(f"{folder}: ngspice is not on PATH") from None
    if completed.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {completed.returncode}, see ngspice.log")
    return (folder / "ngspice.log").read_text(errors="replace")


def figure(figures, name, source):
    if name not in figures:
        raise RunError(f"{source}: no figure {name}")
    return figures[name]


def parse_run(folder, corner, temperature):
    folder = Path(folder)
    log = folder / "ngspice.log"
    if not log.is_file():
        raise RunError(f"{folder}: no ngspice.log")
    text = log.read_text(errors="replace")
    checks = check_log(text, log)
    figures = read_figures(text, log)
    oxides = read_oxides(text, log)

    known = {device.instance for device in DEVICES}
    for check in checks:
        if check.instance not in known:
            raise RunError(f"{log}: model check of unknown instance {check.instance}")

    devices = {}
    for device in DEVICES:
        values = {name: figure(figures, f"{device.name}_{name}", log) for name in FIGURES}
        drawn = (device.width * 1e-6, device.length * 1e-6, device.fingers)
        if not np.allclose((values["w"], values["l"], values["nf"]), drawn, rtol=1e-9, atol=0):
            raise RunError(f"{log}: {device.name} is W = {values['w']} L = {values['l']} nf = {values['nf']}, "
                           f"expected {drawn}")
        if values["gm"] <= 0 or values["id"] <= 0:
            raise RunError(f"{log}: {device.name} has gm = {values['gm']} and I_D = {values['id']}")
        if device.instance not in oxides:
            raise RunError(f"{log}: no toxe for {device.instance}")
        model, toxe = oxides[device.instance]
        gate_voltage, drain_current = read_sweep(folder / f"{device.name}_sweep.txt")
        devices[device.name] = DeviceRun(
            device=device,
            gate_voltage=gate_voltage,
            drain_current=drain_current,
            gm=values["gm"],
            gds=values["gds"],
            operating_current=values["id"],
            phase=values["phase_deg"],
            toxe=toxe,
            model=model,
            checks=tuple(check.message for check in checks if check.instance == device.instance),
        )
    return Run(corner, temperature, folder, devices)


def run_corner(corner, temperature, folder=None, finger_binning=True):
    check_corner(corner)
    folder = Path(folder) if folder else RUNS / f"{corner}_{temperature}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS + tuple(f"{device.name}_sweep.txt" for device in DEVICES):
        (folder / name).unlink(missing_ok=True)

    deck = string.Template(DECK.read_text()).substitute(
        corner=corner,
        temperature=temperature,
        library=library(),
        output=folder.resolve(),
        options=FINGER_BINNING if finger_binning else "",
    )
    (folder / "device.sp").write_text(deck)
    ngspice(folder, "device.sp")
    return parse_run(folder, corner, temperature)


def run_all(folder=RUNS, workers=None, corners=CORNERS, temperatures=TEMPERATURES, finger_binning=True):
    for corner in corners:
        check_corner(corner)
    cases = [(corner, temperature) for corner in corners for temperature in temperatures]
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [
            pool.submit(run_corner, corner, temperature, Path(folder) / f"{corner}_{temperature}", finger_binning)
            for corner, temperature in cases
        ]
    runs, failures = [], []
    for future in futures:
        try:
            runs.append(future.result())
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("\n".join(failures))
    return runs


# SUMMARY FILES

FIGURE_COLUMNS = ("corner", "temperature", "device", "gm", "gds", "id", "phase_deg", "toxe", "model", "checks",
                  "folder")
SWEEP_COLUMNS = ("corner", "temperature", "device", "vgs", "id")


def write_summary(runs, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_COLUMNS)
        for run in runs:
            for name, result in run.devices.items():
                writer.writerow([run.corner, run.temperature, name, repr(result.gm), repr(result.gds),
                                 repr(result.operating_current), repr(result.phase), repr(result.toxe),
                                 result.model, " | ".join(result.checks), run.folder])
    with open(folder / "sweeps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for run in runs:
            for name, result in run.devices.items():
                for voltage, current in zip(result.gate_voltage, result.drain_current):
                    writer.writerow([run.corner, run.temperature, name, repr(float(voltage)), repr(float(current))])


def read_rows(path, columns):
    if not path.is_file():
        raise RunError(f"{path}: summary file missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != list(columns):
            raise RunError(f"{path}: header {header}, expected {list(columns)}")
        rows = list(reader)
    for number, row in enumerate(rows, 2):
        if len(row) != len(columns):
            raise RunError(f"{path}:{number}: {len(row)} columns, expected {len(columns)}")
    return rows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{path}: not a number: {text}") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: value is not finite: {text}")
    return value


def read_summary(folder):
    folder = Path(folder)
    sweeps = {}
    sweep_path = folder / "sweeps.csv"
    for corner, temperature, name, voltage, current in read_rows(sweep_path, SWEEP_COLUMNS):
        points = sweeps.setdefault((corner, int(temperature), name), ([], []))
        points[0].append(number(voltage, sweep_path))
        points[1].append(number(current, sweep_path))

    devices = {device.name: device for device in DEVICES}
    runs = {}
    figure_path = folder / "figures.csv"
    for row in read_rows(figure_path, FIGURE_COLUMNS):
        corner, temperature, name = row[0], int(row[1]), row[2]
        if name not in devices:
            raise RunError(f"{figure_path}: unknown device {name}")
        gate_voltage, drain_current = sweeps.pop((corner, temperature, name), ([], []))
        if len(gate_voltage) != SWEEP_POINTS:
            raise RunError(f"{sweep_path}: {corner} {temperature} C {name} has {len(gate_voltage)} points, "
                           f"expected {SWEEP_POINTS}")
        gm, gds, current, phase, toxe = (number(value, figure_path) for value in row[3:8])
        run = runs.setdefault((corner, temperature), Run(corner, temperature, Path(row[10]), {}))
        run.devices[name] = DeviceRun(devices[name], np.array(gate_voltage), np.array(drain_current), gm, gds,
                                      current, phase, toxe, row[8], tuple(row[9].split(" | ")) if row[9] else ())
    if sweeps:
        raise RunError(f"{sweep_path}: sweeps with no figures: {sorted(sweeps)}")
    for run in runs.values():
        if set(run.devices) != set(devices):
            raise RunError(f"{figure_path}: {run.corner} {run.temperature} C has devices {sorted(run.devices)}")
    return list(runs.values())


# MODEL CHECK SCAN

CHECK_DECK = """\
* nfet_g5v0d10v5 model check, W = $width um, L = $length um, nf = $fingers, $corner at $temperature C
.lib $library $corner
$options
.temp $temperature
xdut d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=$length W=$width nf=$fingers
vg g 0 1.13
vd d 0 1.13

.control
set num_threads=1
set numdgt=10
op
set ng_nomodcheck
op
let gm = @m.xdut.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds = @m.xdut.msky130_fd_pr__nfet_g5v0d10v5[gds]
let id = @m.xdut.msky130_fd_pr__nfet_g5v0d10v5[id]
print gm gds id
showmod m.xdut.msky130_fd_pr__nfet_g5v0d10v5 : toxe
.endc
.end
"""


@dataclass
class SizeCheck:
    finger_width: float  # um
    length: float  # um
    fingers: int
    finger_binning: bool
    gm: float  # S
    gds: float  # S
    operating_current: float  # A
    model: str
    checks: tuple

    @property
    def width(self):
        return self.finger_width * self.fingers

    @property
    def gds_per_width(self):  # S/um
        return self.gds / self.width


def parse_size_check(text, source):
    checks = check_log(text, source)
    for check in checks:
        if check.instance != "xdut":
            raise RunError(f"{source}: model check of unknown instance {check.instance}")
    figures = read_figures(text, source)
    oxides = read_oxides(text, source)
    if "xdut" not in oxides:
        raise RunError(f"{source}: no model for xdut")
    gm, gds, current = (figure(figures, name, source) for name in ("gm", "gds", "id"))
    if gm <= 0 or current <= 0:
        raise RunError(f"{source}: gm = {gm} and I_D = {current}")
    return gm, gds, current, oxides["xdut"][0], tuple(check.message for check in checks)


def check_size(finger_width, length, fingers, folder, corner="tt", temperature=27, finger_binning=False,
               start_up=None):
    check_corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS + (".spiceinit",):
        (folder / name).unlink(missing_ok=True)
    if start_up:
        (folder / ".spiceinit").write_text(start_up)
    deck = string.Template(CHECK_DECK).substitute(
        width=f"{finger_width * fingers:g}",
        length=f"{length:g}",
        fingers=fingers,
        corner=corner,
        temperature=temperature,
        library=library(),
        options=FINGER_BINNING if finger_binning else "",
    )
    (folder / "device.sp").write_text(deck)
    text = ngspice(folder, "device.sp")
    gm, gds, current, model, checks = parse_size_check(text, folder / "ngspice.log")
    return SizeCheck(finger_width, length, fingers, finger_binning, gm, gds, current, model, checks)


def scan_finger_widths(folder=SCAN, widths=SCAN_WIDTHS, length=SCAN_LENGTH, fingers=2, corner="tt",
                       temperature=27, workers=None, finger_binning=False):
    # One run per width, because the kit check stops at the first failing
    # instance and would hide the others.
    suffix = "_finger" if finger_binning else ""
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [
            pool.submit(check_size, width, length, fingers, Path(folder) / f"w{width:g}{suffix}", corner,
                        temperature, finger_binning)
            for width in widths
        ]
    return [future.result() for future in futures]
