"""Mismatch acceptance of nq_lpf from the reports of make mc."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sim" / "mc"))
sys.path.insert(0, str(ROOT / "benches"))
import mc  # noqa: E402
from tran_post import UNSETTLED  # noqa: E402

OUT = ROOT / "doc" / "mismatch.md"
SCRIPT = "sim/acceptance/acceptance.py"

RUNS = 40
BENCHES = ("ac", "tran", "offset")
MISSED = 3  # exit status when the note holds a missed figure


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {volts(self.vdd)} V"


def volts(value):
    """A supply as the specification writes it, 3.0 rather than 3."""
    text = f"{value:g}"
    return text if "." in text or "e" in text else f"{text}.0"


FIXED = (Point("tt", 27.0, 3.3), Point("ss_lo", -40.0, 3.0), Point("fs_lo", -40.0, 3.0))

STATISTICS = {"max": "mean + 3 sigma", "min": "mean - 3 sigma", "magnitude": "|mean| + 3 sigma"}


@dataclass(frozen=True)
class Criterion:
    figure: str
    bench: str
    kind: str  # max, min or magnitude, as in STATISTICS
    limit: float
    unit: str
    row: str | None  # spec row whose sign-off values give the worst point

    def statistic(self, summary):
        if self.kind == "max":
            return summary.high
        if self.kind == "min":
            return summary.low
        return abs(summary.mean) + 3 * summary.sigma

    def met(self, value):
        return value >= self.limit if self.kind == "min" else value <= self.limit

    def limit_text(self):
        return f"{'at least' if self.kind == 'min' else 'at most'} {self.limit:g} {self.unit}"

    def worst(self, values, seeds):
        """Seed and value of the sample farthest towards the limit, the lower seed on a tie."""
        if self.kind == "max":
            return pick(values, seeds, lambda value: -value)
        if self.kind == "min":
            return pick(values, seeds, lambda value: value)
        return pick(values, seeds, lambda value: -abs(value))


CRITERIA = (
    Criterion("thd_db", "tran", "max", -40.0, "dB", "thd"),
    Criterion("window_cm_err_mv", "ac", "max", 50.0, "mV", "window_cm"),
    Criterion("cm_setting_err_mv", "offset", "magnitude", 50.0, "mV", None),
    Criterion("cm_settle_ns", "tran", "max", 300.0, "ns", "cm_settle"),
    Criterion("excess_phase_deg", "ac", "max", 5.0, "deg", "excess_phase"),
    Criterion("idd_ua", "ac", "max", 250.0, "uA", "supply_current"),
    Criterion("dc_gain_db", "ac", "min", 30.0, "dB", "dc_gain"),
)

# Figures the note shows beside a judged one, wherever that one is judged
SHOWN = {"thd_db": ("hd2_db", "hd3_db"), "cm_setting_err_mv": ("vos_mv", "psrr_db")}


class AcceptanceError(Exception):
    pass


def pick(values, seeds, key):
    index = min(range(len(values)), key=lambda index: (key(values[index]), seeds[index]))
    return seeds[index], values[index]


# SIGN-OFF VALUES

WHERE = re.compile(r"^(?P<corner>\w+) temp=(?P<temp>\S+) vdd=(?P<vdd>\S+)$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class SignoffRow:
    name: str
    criterion: Criterion
    unit: str
    points: tuple  # in the order of the limits file: corner, then temperature, then supply


def as_list(value):
    if value is None:
        return []
    return list(value) if isinstance(value, list) else [value]


def signoff_row(config, criterion):
    """The spec row that holds the criterion's figure at every corner,
    temperature and supply of the sign-off run."""
    entries = [entry for entry in config["spec"] if entry.get("name") == criterion.row]
    if len(entries) != 1:
        raise AcceptanceError(f"{len(entries)} spec rows named {criterion.row} in the configuration, expected 1")
    entry = entries[0]
    if entry.get("figure") != f"{criterion.bench}.{criterion.figure}":
        raise AcceptanceError(f"row {criterion.row} holds {entry.get('figure')}, not "
                              f"{criterion.bench}.{criterion.figure}")
    bound, other = ("min", "max") if criterion.kind == "min" else ("max", "min")
    if entry.get(bound) is None or entry.get(other) is not None:
        raise AcceptanceError(f"row {criterion.row} is not bounded by a {bound} alone, so its worst point is "
                              f"not the {'least' if bound == 'min' else 'greatest'} value")

    at = entry.get("at") or {}
    temps, vdds = as_list(at.get("temp")), as_list(at.get("vdd"))
    if not temps or not vdds:
        raise AcceptanceError(f"row {criterion.row} has no list of temperatures and supplies, so the sign-off "
                              f"run gives it no points to choose from")
    corners = entry.get("corners") or [corner.get("name") for corner in config["corner"]]
    points = tuple(Point(corner, float(temp), float(vdd)) for corner in corners for temp in temps for vdd in vdds)
    return SignoffRow(criterion.row, criterion, entry.get("unit", ""), points)


def find_point(points, where, source):
    match = WHERE.match(where)
    if not match:
        raise AcceptanceError(f"{source}: {where!r} is not a corner, temperature and supply")
    try:
        temp, vdd = float(match["temp"]), float(match["vdd"])
    except ValueError:
        raise AcceptanceError(f"{source}: {where!r} is not a corner, temperature and supply") from None
    for point in points:
        if point.corner == match["corner"] and math.isclose(point.temp, temp, abs_tol=1e-9) \
                and math.isclose(point.vdd, vdd, abs_tol=1e-9):
            return point
    raise AcceptanceError(f"{source}: {where} is not a point of the row")


def parse_value(text, source):
    text = text.strip()
    if mc.NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    raise AcceptanceError(f"{source}: {text!r} is not a finite number")


def read_signoff_values(path, rows, unmeasured=()):
    """Each row's schematic value at each of its points, from the values file
    of a sign-off run. Values of another netlist are not read, because the
    samples run on the schematic. A row named in unmeasured must have no value
    at all; signoff writes none for a row when one of its runs printed none."""
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError(f"{path}: missing, so there is no sign-off run to take the worst points from")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise AcceptanceError(f"{path}: not a values file of signoff") from None
    if not text.strip():
        raise AcceptanceError(f"{path}: empty")

    by_name = {row.name: row for row in rows}
    values = {row.name: {} for row in rows}
    reader = csv.DictReader(io.StringIO(text))
    try:
        entries = list(enumerate(reader, 2))
    except csv.Error as error:
        raise AcceptanceError(f"{path}: not a values file of signoff: {error}") from None
    if not set(COLUMNS) <= set(reader.fieldnames or []):
        raise AcceptanceError(f"{path}: header {reader.fieldnames} lacks one of {', '.join(COLUMNS)}")
    for line, entry in entries:
        source = f"{path}:{line}"
        if None in entry or None in entry.values():
            raise AcceptanceError(f"{source}: not {len(reader.fieldnames)} fields")
        row = by_name.get(entry["row"])
        if row is None or entry["netlist"] != "schematic":
            continue
        point = find_point(row.points, entry["where"], f"{source}: row {row.name}")
        if entry["unit"] != row.unit:
            raise AcceptanceError(f"{source}: unit {entry['unit']!r} of row {row.name}, the limits give "
                                  f"{row.unit!r}")
        if point in values[row.name]:
            raise AcceptanceError(f"{source}: row {row.name} at {point} given twice")
        values[row.name][point] = parse_value(entry["value"], f"{source}: row {row.name} at {point}")

    names = {row.name for row in rows}
    for name in unmeasured:
        if name not in names:
            raise AcceptanceError(f"--unmeasured {name}: no judged row of that name")
        if values[name]:
            raise AcceptanceError(f"{path}: row {name} is given as unmeasured but has {len(values[name])} values")
    for row in rows:
        if row.name in unmeasured:
            continue
        lacking = [point for point in row.points if point not in values[row.name]]
        if lacking:
            raise AcceptanceError(f"{path}: row {row.name} has no schematic value at {lacking[0]}"
                                  + (f" and {len(lacking) - 1} more points" if len(lacking) > 1 else ""))
    return values


@dataclass(frozen=True)
class Worst:
    row: SignoffRow
    point: Point
    value: float


def worst_point(row, values):
    """The point farthest towards the row's bound, the first in the row's
    point order on a tie."""
    sign = 1 if row.criterion.kind == "min" else -1
    index = min(range(len(row.points)), key=lambda index: (sign * values[row.points[index]], index))
    return Worst(row, row.points[index], values[row.points[index]])


# PLAN

@dataclass(frozen=True)
class Plan:
    judged: dict  # criteria judged at each point, fixed points first
    worst: dict  # worst point of each criterion that has a row, by figure
    count: dict  # number of sign-off points of each such row, by figure
    unmeasured: tuple = ()  # rows without a value in the sign-off run, judged at the fixed points only

    @property
    def points(self):
        return list(self.judged)

    def benches(self, point):
        return [bench for bench in BENCHES if any(criterion.bench == bench for criterion in self.judged[point])]

    def worst_at(self, point):
        return [worst for worst in self.worst.values() if worst.point == point]


def make_plan(values_path, config, unmeasured=()):
    rows = [signoff_row(config, criterion) for criterion in CRITERIA if criterion.row]
    values = read_signoff_values(values_path, rows, unmeasured)
    worst = {row.criterion.figure: worst_point(row, values[row.name]) for row in rows if row.name not in unmeasured}
    judged = {point: list(CRITERIA) for point in FIXED}
    for criterion in CRITERIA:
        if criterion.figure in worst:
            criteria = judged.setdefault(worst[criterion.figure].point, [])
            if criterion not in criteria:
                criteria.append(criterion)
    return Plan(judged, worst, {row.criterion.figure: len(row.points) for row in rows}, tuple(unmeasured))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# SAMPLES

def refuse_constant(name):
    raise ValueError(f"{name} is not a finite number")


def figure_values(samples, figure, source):
    values = samples["figures"].get(figure)
    if values is None:
        raise AcceptanceError(f"{source}: figure {figure} missing")
    if not isinstance(values, list) or len(values) != RUNS:
        raise AcceptanceError(f"{source}: figure {figure} does not hold {RUNS} samples")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AcceptanceError(f"{source}: figure {figure} holds {value!r}, not a finite number")
    return [float(value) for value in values]


def read_samples(folder, bench, point, figures):
    """The given figures of the samples file that mc.py wrote for one bench at
    one point, checked against the run it must come from."""
    path = Path(folder) / (mc.report_name(bench, point.corner, point.temp, point.vdd, RUNS) + ".json")
    if not path.is_file():
        raise AcceptanceError(f"{path}: missing, so the {bench} bench at {point} did not finish")
    try:
        samples = json.loads(path.read_text(), parse_constant=refuse_constant)
    except (ValueError, UnicodeDecodeError) as error:
        raise AcceptanceError(f"{path}: not a samples file: {error}") from None

    expected = {"bench": bench, "corner": point.corner, "temp": point.temp, "vdd": point.vdd, "runs": RUNS,
                "seeds": list(range(1, RUNS + 1))}
    if not isinstance(samples, dict):
        raise AcceptanceError(f"{path}: not a samples file")
    for key, value in expected.items():
        if samples.get(key) != value:
            raise AcceptanceError(f"{path}: {key} is {samples.get(key)!r}, expected {value!r}")
    for key, kind in (("commit", str), ("command", str), ("missed_rows", list), ("figures", dict)):
        if not isinstance(samples.get(key), kind) or (kind is str and not samples[key].strip()):
            raise AcceptanceError(f"{path}: {key} missing or not a {kind.__name__}")
    if "signoff_status" not in samples or not isinstance(samples["signoff_status"], int):
        raise AcceptanceError(f"{path}: signoff_status missing, so this was not a run of signoff sim")

    values = {figure: figure_values(samples, figure, path) for figure in figures}
    return {"path": path, "commit": samples["commit"], "command": samples["command"],
            "status": samples["signoff_status"], "missed_rows": samples["missed_rows"], "values": values}


def needed(plan, bench, point):
    figures = []
    for criterion in plan.judged[point]:
        if criterion.bench == bench:
            figures += [criterion.figure, *SHOWN.get(criterion.figure, ())]
    return figures


def read_all(folder, plan):
    found = {(bench, point): read_samples(folder, bench, point, needed(plan, bench, point))
             for point in plan.points for bench in plan.benches(point)}
    commits = sorted({samples["commit"] for samples in found.values()})
    if len(commits) != 1:
        raise AcceptanceError(f"the reports name {len(commits)} commits ({', '.join(commits)}), so they are "
                              f"not of one run")
    return found, commits[0]


def read_config(path):
    try:
        return mc.read_config(path)
    except mc.McError as error:
        raise AcceptanceError(str(error)) from None


# JUDGEMENT

@dataclass(frozen=True)
class Verdict:
    criterion: Criterion
    point: Point
    summary: mc.Summary
    value: float
    met: bool
    worst_seed: int
    worst_value: float


def judge(found, plan):
    seeds = list(range(1, RUNS + 1))
    verdicts = []
    for criterion in CRITERIA:
        for point in (point for point in plan.points if criterion in plan.judged[point]):
            values = found[(criterion.bench, point)]["values"][criterion.figure]
            summary = mc.summarize(values)
            value = criterion.statistic(summary)
            seed, worst = criterion.worst(values, seeds)
            verdicts.append(Verdict(criterion, point, summary, value, criterion.met(value), seed, worst))
    return verdicts


# NOTE

def cores():
    try:
        allowed = sorted(os.sched_getaffinity(0))
    except AttributeError:
        return None
    spans = []
    for core in allowed:
        if spans and core == spans[-1][1] + 1:
            spans[-1][1] = core
        else:
            spans.append([core, core])
    return ",".join(f"{first}-{last}" if last > first else str(first) for first, last in spans)


def number(value):
    return mc.number(value)


def table(header, lines):
    """A markdown table, with the bars of |mean| escaped."""
    return mc.table(header, [[cell.replace("|", "\\|") for cell in line] for line in lines])


def unsettled_text(found, plan):
    """Samples whose common mode never settled, which the tran post script
    marks with UNSETTLED and which enter the statistic at that value."""
    sentences = []
    for point in judged_at(plan, "cm_settle_ns"):
        values = found[("tran", point)]["values"]["cm_settle_ns"]
        seeds = [seed for seed, value in enumerate(values, 1) if value == UNSETTLED]
        if not seeds:
            continue
        named = ", ".join(str(seed) for seed in seeds)
        sentence = f"At {point}, {'seed' if len(seeds) == 1 else 'seeds'} {named} did not settle."
        rest = [value for value in values if value != UNSETTLED]
        if len(rest) >= 2:
            sentence += (f" Without {'it' if len(seeds) == 1 else 'them'}, mean + 3 sigma of the other {len(rest)} "
                         f"samples is {number(mc.summarize(rest).high)} ns.")
        sentences.append(sentence)
    if not sentences:
        return "Every sample's common mode settled within its record after all six steps."
    return (f"A sample whose common mode did not settle within its record after one of the six steps prints "
            f"cm_settle_ns = {UNSETTLED:g} ns, the tran post script's mark for a step that never settled, and it "
            f"enters the statistic at that value. " + " ".join(sentences))


def judged_at(plan, figure):
    return [point for point in plan.points if any(criterion.figure == figure for criterion in plan.judged[point])]


def words(count):
    names = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return names[count] if count < len(names) else str(count)


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def reason_text(plan, point):
    worst = []
    for entry in plan.worst_at(point):
        unit = f" {entry.row.unit}" if entry.row.unit else ""
        worst.append(f"{entry.row.criterion.figure} ({number(entry.value)}{unit})")
    if not worst:
        return "Fixed point"
    if point in FIXED:
        return f"Fixed point, and the worst point of {listed(worst)}"
    return f"Worst point of {listed(worst)}"


def shown_path(source):
    """A path for a committed note: from the project's root, or the bare file
    name for one outside it, which the digest beside it identifies."""
    path = Path(source)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def source_text(source, sha, signoff_commit):
    run = f"the sign-off run on {signoff_commit}" if signoff_commit else "a sign-off run whose commit was not given"
    return f"`{shown_path(source)}` (SHA-256 {sha[:12]}), written by {run}"


def write_note(out, found, described, verdicts, command, rows, plan, source, sha, signoff_commit):
    seeds = list(range(1, RUNS + 1))
    counts = sorted(set(plan.count.values()))
    among = f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
    lines = ["# Mismatch acceptance of nq_lpf", ""]
    schematic = [key for key, samples in found.items() if "--schematic" in samples["command"].split()]
    if len(schematic) == len(found):
        views = "of the schematic"
    elif not schematic:
        views = ("of the schematic nq_lpf, which has no layout yet. The ac bench places nq_gm and nq_cmfb itself, "
                 "so it simulates their extracted netlists inside it, as the sign-off run does")
    else:
        raise AcceptanceError(f"the {schematic[0][0]} bench at {schematic[0][1]} ran with --schematic and others "
                              f"without it, so the note can't name one view")
    lines += [f"We accept the filter for mismatch on {words(len(CRITERIA))} figures of {RUNS} fixed-seed mismatch "
              f"samples (seeds 1 to {RUNS}) {views}. Each figure is judged at three fixed points, "
              f"{FIXED[0]} and the crossings {FIXED[1]} and {FIXED[2]}, and at the point among the {among} of a "
              f"sign-off run where its row's value lay farthest towards the limit, when that is not a fixed point "
              f"already. At each point a figure is judged by one statistic of its samples against a limit. Sigma "
              f"is the sample standard deviation (ddof = 1). The statistic is taken on the values as the benches "
              f"print them, so THD is judged on its dB values, as the acceptance defines it.", ""]
    lines += [table(["Figure", "Bench", "Statistic", "Limit", "Worst point from row"],
                    [[criterion.figure, criterion.bench, STATISTICS[criterion.kind], criterion.limit_text(),
                      criterion.row or "none"] for criterion in CRITERIA]), ""]
    lines += ["The common-mode error at the setting (cm_setting_err_mv) is signed, so its magnitude is judged "
              "as |mean| + 3 sigma. No row of the sign-off run holds it, so it is judged at the fixed points "
              "only. The settling time (cm_settle_ns) is the longest of the six common-mode steps of a sample.",
              ""]

    affinity = cores()
    on = f" on cores {affinity}" if affinity else ""
    lines += [f"This note was generated by `{SCRIPT}` from the {len(found)} reports of `{command}`, run{on} at "
              f"commit {described}.", ""]

    lines += ["## Points", ""]
    lines += [f"The worst point of a figure is the point where the row's schematic value in the sign-off run lies "
              f"farthest towards the row's limit, which is the greatest value under a max and the least above a "
              f"min. On a tie the first point in the order of the limits file is taken. The values were read "
              f"from {source_text(source, sha, signoff_commit)}. Each point runs only the benches of the figures "
              f"judged there.", ""]
    lines += [table(["Point", "Benches", "Reason"],
                    [[str(point), ", ".join(plan.benches(point)), reason_text(plan, point)]
                     for point in plan.points]), ""]
    if plan.unmeasured:
        lines += [f"The sign-off run gave no value for the rows {listed(list(plan.unmeasured))}, because at least "
                  f"one of their runs printed none, so their figures have no worst point and are judged at the "
                  f"fixed points only.", ""]

    lines += ["## Result", ""]
    missed = [verdict for verdict in verdicts if not verdict.met]
    if missed:
        lines += ["These figures are missed:", ""]
        lines += [f"- {verdict.criterion.figure} at {verdict.point}, {STATISTICS[verdict.criterion.kind]} "
                  f"{number(verdict.value)} {verdict.criterion.unit} against {verdict.criterion.limit_text()}"
                  for verdict in missed]
        lines += [""]
    else:
        lines += ["Every figure is met at every point where it is judged.", ""]
    body = []
    for verdict in verdicts:
        criterion, summary = verdict.criterion, verdict.summary
        body.append([criterion.figure, str(verdict.point), str(summary.count), number(summary.mean),
                     number(summary.sigma), STATISTICS[criterion.kind], number(verdict.value),
                     criterion.limit_text(), "met" if verdict.met else "**missed**", number(verdict.worst_value),
                     str(verdict.worst_seed)])
    lines += [table(["Figure", "Point", "Count", "Mean", "Sigma", "Statistic", "Value", "Limit", "Status",
                     "Worst sample", "Seed"], body), ""]
    lines += [unsettled_text(found, plan), ""]

    lines += ["## Distortion", ""]
    lines += ["THD in dB is skewed, because good samples lie far below the limit and widen sigma, so mean + "
              "3 sigma can stand above the worst sample. The table gives the worst sample with its second and "
              "third harmonic, and mean + 3 sigma of each harmonic in dB.", ""]
    thd = next(criterion for criterion in CRITERIA if criterion.figure == "thd_db")
    body = []
    for point in judged_at(plan, "thd_db"):
        values = found[("tran", point)]["values"]
        seed, worst = thd.worst(values["thd_db"], seeds)
        body.append([str(point), number(mc.summarize(values["thd_db"]).high), number(worst), str(seed),
                     number(values["hd2_db"][seed - 1]), number(values["hd3_db"][seed - 1]),
                     number(mc.summarize(values["hd2_db"]).high), number(mc.summarize(values["hd3_db"]).high)])
    lines += [table(["Point", "THD mean + 3 sigma (dB)", "Worst THD (dB)", "Seed", "HD2 (dB)", "HD3 (dB)",
                     "HD2 mean + 3 sigma (dB)", "HD3 mean + 3 sigma (dB)"], body), ""]

    lines += ["## Offset and supply rejection", ""]
    offset_row, psrr_row = rows["offset"], rows["psrr"]
    lines += [f"The offset bench gives these beside the common-mode error, and they are not part of the "
              f"acceptance. The specification's offset row asks {offset_row.limit()} of mean - 3 sigma and mean "
              f"+ 3 sigma of vos_mv at {', '.join(offset_row.corners or ('every corner',))}. Its psrr row, a "
              f"stretch row, asks {psrr_row.limit()} of every sample of psrr_db at "
              f"{', '.join(psrr_row.corners or ('every corner',))}.", ""]
    body = []
    for point in judged_at(plan, "cm_setting_err_mv"):
        values = found[("offset", point)]["values"]
        offset = mc.summarize(values["vos_mv"])
        seed, least = pick(values["psrr_db"], seeds, lambda value: value)
        body.append([str(point), number(offset.mean), number(offset.sigma), number(offset.low), number(offset.high),
                     number(least), str(seed)])
    lines += [table(["Point", "Offset mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)", "Mean + 3 sigma (mV)",
                     "Least PSRR (dB)", "Seed"], body), ""]

    lines += ["## Runs", ""]
    lines += [f"Each bench and point ran as `make mc` with {RUNS} runs, which calls signoff sim as below and "
              f"reads every sample's log. signoff sim also runs each bench once without mismatch and judges "
              f"the specification's rows on its own runs. Its verdicts do not enter the acceptance and are "
              f"listed here as it gave them.", ""]
    body = []
    for point in plan.points:
        for bench in plan.benches(point):
            samples = found[(bench, point)]
            missed_rows = ", ".join(samples["missed_rows"]) or "none"
            body.append([bench, str(point), f"`{samples['command']}`", str(samples["status"]), missed_rows])
    lines += [table(["Bench", "Point", "Command", "Exit", "Rows missed by signoff sim"], body), ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


# MAIN

def points_command(arguments):
    plan = make_plan(arguments.values, read_config(arguments.config), arguments.unmeasured)
    for point in plan.points:
        for bench in plan.benches(point):
            print(bench, point.corner, f"{point.temp:g}", volts(point.vdd), RUNS)


def table_command(arguments):
    # A note of an earlier run must not outlive a failure.
    arguments.out.unlink(missing_ok=True)

    config = read_config(arguments.config)
    plan = make_plan(arguments.values, config, arguments.unmeasured)
    found, described = read_all(arguments.folder, plan)
    verdicts = judge(found, plan)
    rows = {row.name: row for row in mc.bench_rows(config, "offset")}
    for name in ("offset", "psrr"):
        if name not in rows:
            raise AcceptanceError(f"{arguments.config}: no {name} row of the offset bench")
    write_note(arguments.out, found, described, verdicts, arguments.command, rows, plan,
               arguments.values_source or arguments.values, digest(arguments.values), arguments.signoff_commit)
    print(f"acceptance: wrote {arguments.out}")

    missed = [verdict for verdict in verdicts if not verdict.met]
    for verdict in missed:
        print(f"acceptance: missed {verdict.criterion.figure} at {verdict.point}: "
              f"{STATISTICS[verdict.criterion.kind]} {number(verdict.value)} {verdict.criterion.unit}, "
              f"{verdict.criterion.limit_text()}", file=sys.stderr)
    return MISSED if missed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch acceptance of nq_lpf from the reports of make mc.")
    commands = parser.add_subparsers(dest="command_name", required=True)

    points = commands.add_parser("points", help="print each bench and point to run: bench, corner, temp, vdd, runs")
    points.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    points.add_argument("--config", type=Path, default=mc.CONFIG)
    points.add_argument("--unmeasured", action="append", default=[], metavar="ROW",
                        help="a row that the sign-off run gave no value for; judged at the fixed points only")
    points.set_defaults(handler=points_command)

    note = commands.add_parser("table", help="write the note from the samples files of make mc")
    note.add_argument("folder", type=Path, help="the --out folder of mc.py")
    note.add_argument("--values", type=Path, required=True, help="the values file given to the points step")
    note.add_argument("--values-source", help="where that file came from, for the note; default --values")
    note.add_argument("--signoff-commit", help="commit of the sign-off run that wrote the values, for the note")
    note.add_argument("--command", required=True, help="the command of the run, for the note")
    note.add_argument("--config", type=Path, default=mc.CONFIG)
    note.add_argument("--unmeasured", action="append", default=[], metavar="ROW",
                      help="a row that the sign-off run gave no value for; judged at the fixed points only")
    note.add_argument("--out", type=Path, default=OUT)
    note.set_defaults(handler=table_command)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.handler(arguments)
    except AcceptanceError as error:
        sys.exit(f"acceptance: {error}")
    sys.exit(status or 0)


if __name__ == "__main__":
    main()
