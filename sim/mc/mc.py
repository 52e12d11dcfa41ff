"""Statistics of one fixed-seed Monte Carlo run of a signoff bench."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "nq_lpf.toml"
OUT = ROOT / "build" / "mc"

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)
PROBLEM = re.compile(r"error|singular matrix|timestep too small|aborted|failed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
MEASURE_FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\s.*\bfailed!$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)(?:_temp_(?P<temp>[^_]+)_vdd_(?P<vdd>[^_]+))?_sample_(?P<seed>\d+)$")

# What signoff sim prints: a figure line per point, a verdict per row and the closing line
SIGNOFF_FIGURES = re.compile(r"^\w+ \w+( temp=\S+ vdd=\S+)?( mismatch)?: \w+=")
SIGNOFF_ROW = re.compile(r"^row (\w+), (met|missed|measured) on the schematic: ")
SIGNOFF_CLOSING = re.compile(r"^Not a sign-off\. ")


class McError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise McError(f"{path}: file missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise McError(f"{path}: {error}") from None


def read_config(path):
    """The configuration with its included files, in the order signoff reads them."""
    tables = [read_toml(path)]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables.append(read_toml(ROOT / name))
    merged = {"bench": [], "corner": [], "spec": []}
    for table in tables[1:] + tables[:1]:
        for key in merged:
            merged[key] += table.get(key, [])
    return merged


@dataclass(frozen=True)
class Bench:
    name: str
    may_fail: frozenset
    post: bool


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    corners: tuple | None

    def margin(self, value):
        """Distance inside the nearer bound; negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


def find_bench(config, name):
    benches = [bench for bench in config["bench"] if bench.get("name") == name]
    if len(benches) != 1:
        raise McError(f"{len(benches)} benches named {name} in the configuration, expected 1")
    bench = benches[0]
    return Bench(name, frozenset(bench.get("may_fail", [])), bool(bench.get("post")))


def base_point(config, corner):
    corners = [entry for entry in config["corner"] if entry.get("name") == corner]
    if len(corners) != 1:
        raise McError(f"{len(corners)} corners named {corner} in the limits, expected 1")
    return float(corners[0]["temp"]), float(corners[0]["vdd"])


def bench_rows(config, bench):
    """Every spec row of the bench in file order, bounded or not."""
    rows = []
    for entry in config["spec"]:
        owner, _, figure = entry.get("figure", "").partition(".")
        if owner != bench:
            continue
        corners = entry.get("corners")
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        bool(entry.get("stretch")), tuple(corners) if corners else None))
    return rows


# SIGNOFF OUTPUT

def missed_rows(text, source):
    """Names of the rows that signoff sim missed. A line of any other kind
    fails, because a voided run is named on a line of its own."""
    missed = []
    for line in text.splitlines():
        if not line.strip() or SIGNOFF_FIGURES.match(line) or SIGNOFF_CLOSING.match(line):
            continue
        row = SIGNOFF_ROW.match(line)
        if not row:
            raise McError(f"{source}: signoff sim printed a line that is not a figure or a row: {line.strip()!r}")
        if row.group(2) == "missed":
            missed.append(row.group(1))
    return missed


# RUN LOGS

def parse_number(name, value, source):
    value = value.strip()
    if NUMBER.fullmatch(value):
        number = float(value)
        if math.isfinite(number):
            return number
    elif not NOT_FINITE.fullmatch(value):
        raise McError(f"{source}: figure {name} is not a number: {value!r}")
    raise McError(f"{source}: figure {name} is not finite: {value}")


def check_log(text, source, may_fail):
    for line in text.splitlines():
        line = line.strip()
        if FIGURE.match(line):
            continue
        measure = MEASURE_ERROR.match(line) or MEASURE_FAILED.match(line)
        if measure and measure.group(1) in may_fail:
            continue
        # A note of a failed gmin or source step is followed by the next
        # method, and ngspice prints an error if every method fails.
        if line.startswith("Note:"):
            continue
        if PROBLEM.search(line):
            raise McError(f"{source}: {line}")


def read_figures(text, source, strict=False):
    """Every figure in printed order, repeated names kept. With strict, every
    line that holds anything must be a figure."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            if strict and line.strip():
                raise McError(f"{source}: not 'name = number': {line.strip()!r}")
            continue
        name, value = match.groups()
        figures.setdefault(name, []).append(parse_number(name, value, source))
    return figures


def read_log(path):
    if not path.is_file():
        raise McError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise McError(f"{path}: empty")
    return text


def read_run(folder, bench):
    log = folder / "run.log"
    text = read_log(log)
    check_log(text, log, bench.may_fail)
    figures = read_figures(text, log)
    if bench.post:
        post_log = folder / "post.log"
        for name, values in read_figures(read_log(post_log), post_log, strict=True).items():
            figures.setdefault(name, []).extend(values)
    if not figures:
        raise McError(f"{log}: no figures")
    return figures


# SAMPLES

def same(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=0, abs_tol=1e-9)
    except ValueError:
        return False


def sample_folders(folder, corner, point, runs):
    """Folders of seeds 1 to runs, by seed. Any other sample folder fails,
    because it belongs to another run than the one named."""
    folder = Path(folder)
    if not folder.is_dir():
        raise McError(f"{folder}: run folder missing")
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.match(path.name)
        if not match:
            continue
        if match["temp"] is None:
            ours = match["corner"] == corner and point is None
        else:
            ours = (match["corner"] == corner and point is not None
                    and same(match["temp"], point[0]) and same(match["vdd"], point[1]))
        seed = int(match["seed"])
        if not ours or not 1 <= seed <= runs:
            raise McError(f"{path}: sample folder of another run than {runs} samples at {describe(corner, point)}")
        found[seed] = path
    missing = [seed for seed in range(1, runs + 1) if seed not in found]
    if missing:
        listed = ", ".join(str(seed) for seed in missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise McError(f"{folder}: {len(missing)} of {runs} sample folders missing (seeds {listed})")
    return [found[seed] for seed in range(1, runs + 1)]


def describe(corner, point):
    return corner if point is None else f"{corner} temp={point[0]:g} vdd={point[1]:g}"


def collect(folders, bench, main):
    """Values of every figure printed exactly once in every run, in the order
    of the first run, and the names of the figures printed more than once."""
    runs = [(path, read_run(path, bench)) for path in folders]
    order = []
    for _, figures in runs:
        order += [name for name in figures if name not in order]

    repeated = [name for name in order if any(len(figures.get(name, [])) > 1 for _, figures in runs)]
    single = [name for name in order if name not in repeated]
    for name in single:
        lacking = [path for path, figures in runs if name not in figures]
        if lacking:
            raise McError(f"figure {name} printed in {len(runs) - len(lacking)} of {len(runs)} runs, "
                          f"missing in {lacking[0]}")

    if main in repeated:
        raise McError(f"main figure {main} printed more than once in a run")
    if main not in single:
        raise McError(f"main figure {main} missing in {runs[0][0]}")
    values = {name: np.array([figures[name][0] for _, figures in runs]) for name in single}
    return values, repeated


# STATISTICS

@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float  # ddof = 1
    least: float
    greatest: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def summarize(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise McError(f"{len(values)} samples, at least 2 needed for a sigma")
    return Summary(len(values), float(values.mean()), float(values.std(ddof=1)),
                   float(values.min()), float(values.max()))


@dataclass(frozen=True)
class Judgement:
    within: bool  # mean +/- 3 sigma on the bounded sides
    outside: int
    worst_seed: int
    worst_value: float
    worst_margin: float


def judge(row, values, seeds):
    summary = summarize(values)
    within = ((row.minimum is None or summary.low >= row.minimum)
              and (row.maximum is None or summary.high <= row.maximum))
    margins = [row.margin(float(value)) for value in values]
    outside = sum(margin < 0 for margin in margins)
    worst = min(range(len(values)), key=lambda index: (margins[index], seeds[index]))
    return Judgement(within, outside, seeds[worst], float(values[worst]), margins[worst])


# REPORT

def number(value):
    return f"{value:.5g}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def commit():
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                   capture_output=True, text=True)
    except FileNotFoundError:
        raise McError("git is not on PATH") from None
    if described.returncode != 0 or not described.stdout.strip():
        raise McError(f"git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()


def report_name(bench, corner, temp, vdd, runs):
    return f"{bench}_{corner}_{temp:g}C_{vdd:g}V_{runs}runs"


def histogram(path, main, values, summary, rows, title):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(values, bins="auto", color="0.6", edgecolor="0.2")
    axes.axvline(summary.mean, color="k", label="mean")
    axes.axvline(summary.low, color="k", linestyle="--", label="mean +/- 3 sigma")
    axes.axvline(summary.high, color="k", linestyle="--")
    labelled = False
    for row in rows:
        for bound in (row.minimum, row.maximum):
            if bound is not None:
                axes.axvline(bound, color="tab:red", label=None if labelled else "limit")
                labelled = True
    axes.set_xlabel(main)
    axes.set_ylabel("samples")
    axes.set_title(title)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_report(out, bench, corner, point, runs, main, values, repeated, rows, command, status, missed):
    temp, vdd = point
    name = report_name(bench, corner, temp, vdd, runs)
    seeds = list(range(1, runs + 1))
    summaries = {figure: summarize(array) for figure, array in values.items()}

    described = commit()
    lines = [f"# Monte Carlo of the {bench} bench at {corner}, {temp:g} C, {vdd:g} V, {runs} samples", ""]
    run = f"Run by `{command}` (exit {status})." if command else "Read as they stood, without a new run."
    view = "the schematic" if "--schematic" in (command or "").split() else "the views that signoff simulates"
    lines += [f"Mismatch samples with seeds 1 to {runs} on {view}. {run} "
              f"Commit {described}. Sigma is the sample standard deviation (ddof = 1).", ""]

    statistics = []
    for figure, summary in summaries.items():
        statistics.append([f"**{figure}**" if figure == main else figure, str(summary.count), number(summary.mean),
                           number(summary.sigma), number(summary.low), number(summary.high),
                           number(summary.least), number(summary.greatest)])
    lines += [table(["Figure", "Count", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Least", "Greatest"],
                    statistics), ""]

    bounded = [row for row in rows if row.minimum is not None or row.maximum is not None]
    judged = []
    for row in bounded:
        if row.figure not in values:
            raise McError(f"row {row.name} bounds {row.figure}, which no run printed exactly once")
        verdict = judge(row, values[row.figure], seeds)
        notes = [note for note, flag in (("stretch", row.stretch),
                                         (f"not at {corner}", row.corners is not None and corner not in row.corners))
                 if flag]
        judged.append([row.name + (f" ({', '.join(notes)})" if notes else ""), row.figure, row.limit(),
                       "yes" if verdict.within else "no", str(verdict.outside),
                       number(verdict.worst_value), str(verdict.worst_seed), number(verdict.worst_margin)])
    if judged:
        lines += [table(["Row", "Figure", "Limit", "Mean +/- 3 sigma inside", "Samples outside",
                         "Worst sample", "Seed", "Margin"], judged), ""]
    if repeated:
        lines += [f"Left out, printed more than once in a run: {', '.join(repeated)}.", ""]
    if missed:
        lines += [f"signoff sim exited with {status}, because it missed row {', '.join(missed)}.", ""]
    lines += [f"![{main}]({name}.png)", ""]

    out.mkdir(parents=True, exist_ok=True)
    main_rows = [row for row in bounded if row.figure == main]
    histogram(out / f"{name}.png", main, values[main], summaries[main], main_rows,
              f"{bench} {main}, {corner} {temp:g} C {vdd:g} V, {runs} samples")
    (out / f"{name}.md").write_text("\n".join(lines))

    # Every sample by seed, for other scripts
    samples = {"bench": bench, "corner": corner, "temp": temp, "vdd": vdd, "runs": runs, "seeds": seeds,
               "commit": described, "command": command, "signoff_status": status, "missed_rows": missed,
               "repeated": repeated, "figures": {figure: [float(value) for value in array]
                                                 for figure, array in values.items()}}
    (out / f"{name}.json").write_text(json.dumps(samples, indent=1, allow_nan=False) + "\n")
    return out / f"{name}.md"


# MAIN

def run(arguments):
    if (arguments.temp is None) != (arguments.vdd is None):
        raise McError("give --temp and --vdd together, or neither")
    if arguments.runs < 2:
        raise McError(f"{arguments.runs} runs, at least 2 needed")

    config = read_config(arguments.config)
    bench = find_bench(config, arguments.bench)
    rows = bench_rows(config, arguments.bench)
    main = arguments.figure or (rows[0].figure if rows else None)
    if not main:
        raise McError(f"no spec row of bench {arguments.bench}, so give the main figure")
    at = None if arguments.temp is None else (arguments.temp, arguments.vdd)
    point = at or base_point(config, arguments.corner)

    # A report of an earlier run under the same name must not outlive a failure.
    name = report_name(arguments.bench, arguments.corner, *point, arguments.runs)
    for suffix in (".md", ".png", ".json"):
        (arguments.out / f"{name}{suffix}").unlink(missing_ok=True)

    missed = []
    if arguments.signoff_output is not None:
        missed = missed_rows(read_log(arguments.signoff_output), arguments.signoff_output)
    if arguments.signoff_status not in (None, 0) and not missed:
        raise McError(f"signoff sim exited with {arguments.signoff_status} and missed no row")

    folders = sample_folders(arguments.folder, arguments.corner, at, arguments.runs)
    values, repeated = collect(folders, bench, main)
    report = write_report(arguments.out, arguments.bench, arguments.corner, point, arguments.runs, main, values,
                          repeated, rows, arguments.command, arguments.signoff_status, missed)
    print(f"mc: wrote {report}")
    if arguments.signoff_status not in (None, 0):
        raise McError(f"signoff sim exited with {arguments.signoff_status}, because it missed row "
                      f"{', '.join(missed)}; the report holds all {arguments.runs} samples")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the statistics of a fixed-seed Monte Carlo run.")
    parser.add_argument("folder", type=Path, help="the bench's run folder, build/signoff/NAME.sim.BENCH/spec/BENCH")
    parser.add_argument("--bench", default="offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--figure", help="main figure; default the figure of the bench's first spec row")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--command", help="the signoff sim command, for the report")
    parser.add_argument("--signoff-output", type=Path)
    parser.add_argument("--signoff-status", type=int)
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except McError as error:
        sys.exit(f"mc: {error}")


if __name__ == "__main__":
    main()
