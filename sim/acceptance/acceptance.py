"""Mismatch acceptance of nq_lpf from the reports of make mc."""

import argparse
import json
import math
import os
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
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


POINTS = (Point("tt", 27.0, 3.3), Point("ss_lo", -40.0, 3.6), Point("fs_lo", -40.0, 3.6))

STATISTICS = {"max": "mean + 3 sigma", "min": "mean - 3 sigma", "magnitude": "|mean| + 3 sigma"}


@dataclass(frozen=True)
class Criterion:
    figure: str
    bench: str
    kind: str  # max, min or magnitude, as in STATISTICS
    limit: float
    unit: str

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
    Criterion("thd_db", "tran", "max", -40.0, "dB"),
    Criterion("window_cm_err_mv", "ac", "max", 50.0, "mV"),
    Criterion("cm_setting_err_mv", "offset", "magnitude", 50.0, "mV"),
    Criterion("cm_settle_ns", "tran", "max", 300.0, "ns"),
    Criterion("dc_gain_db", "ac", "min", 30.0, "dB"),
)

# Figures the note shows beside the acceptance
EXTRA = {"tran": ("hd2_db", "hd3_db"), "offset": ("vos_mv", "psrr_db"), "ac": ()}


class AcceptanceError(Exception):
    pass


def pick(values, seeds, key):
    index = min(range(len(values)), key=lambda index: (key(values[index]), seeds[index]))
    return seeds[index], values[index]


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


def read_samples(folder, bench, point):
    """The samples file that mc.py wrote for one bench at one point, checked
    against the run it must come from."""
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

    figures = [criterion.figure for criterion in CRITERIA if criterion.bench == bench] + list(EXTRA[bench])
    values = {figure: figure_values(samples, figure, path) for figure in figures}
    return {"path": path, "commit": samples["commit"], "command": samples["command"],
            "status": samples["signoff_status"], "missed_rows": samples["missed_rows"], "values": values}


def read_all(folder):
    found = {(bench, point): read_samples(folder, bench, point) for point in POINTS for bench in BENCHES}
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


def judge(found):
    seeds = list(range(1, RUNS + 1))
    verdicts = []
    for criterion in CRITERIA:
        for point in POINTS:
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


def unsettled_text(found):
    """Samples whose common mode never settled, which the tran post script
    marks with UNSETTLED and which enter the statistic at that value."""
    sentences = []
    for point in POINTS:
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


def write_note(out, found, described, verdicts, command, rows):
    seeds = list(range(1, RUNS + 1))
    lines = ["# Mismatch acceptance of nq_lpf", ""]
    lines += [f"We accept the filter for mismatch on five figures of {RUNS} fixed-seed mismatch samples (seeds 1 "
              f"to {RUNS}) of the schematic, at {POINTS[0]} and at the crossings {POINTS[1]} and "
              f"{POINTS[2]}. Each figure is judged by one statistic of its samples against a limit. Sigma is "
              f"the sample standard deviation (ddof = 1). The statistic is taken on the values as the benches "
              f"print them, so THD is judged on its dB values, as the acceptance defines it.", ""]
    lines += [table(["Figure", "Bench", "Statistic", "Limit"],
                       [[criterion.figure, criterion.bench, STATISTICS[criterion.kind], criterion.limit_text()]
                        for criterion in CRITERIA]), ""]
    lines += ["The common-mode error at the setting (cm_setting_err_mv) is signed, so its magnitude is judged "
              "as |mean| + 3 sigma. The settling time (cm_settle_ns) is the longest of the six common-mode "
              "steps of a sample.", ""]

    affinity = cores()
    on = f" on cores {affinity}" if affinity else ""
    lines += [f"This note was generated by `{SCRIPT}` from the nine reports of `{command}`, run{on} at commit "
              f"{described}.", ""]

    lines += ["## Result", ""]
    missed = [verdict for verdict in verdicts if not verdict.met]
    if missed:
        lines += ["These figures are missed:", ""]
        lines += [f"- {verdict.criterion.figure} at {verdict.point}, {STATISTICS[verdict.criterion.kind]} "
                  f"{number(verdict.value)} {verdict.criterion.unit} against {verdict.criterion.limit_text()}"
                  for verdict in missed]
        lines += [""]
    else:
        lines += ["Every figure is met at all three points.", ""]
    body = []
    for verdict in verdicts:
        criterion, summary = verdict.criterion, verdict.summary
        body.append([criterion.figure, str(verdict.point), str(summary.count), number(summary.mean),
                     number(summary.sigma), STATISTICS[criterion.kind], number(verdict.value),
                     criterion.limit_text(), "met" if verdict.met else "**missed**", number(verdict.worst_value),
                     str(verdict.worst_seed)])
    lines += [table(["Figure", "Point", "Count", "Mean", "Sigma", "Statistic", "Value", "Limit", "Status",
                     "Worst sample", "Seed"], body), ""]
    lines += [unsettled_text(found), ""]

    lines += ["## Distortion", ""]
    lines += ["THD in dB is skewed, because good samples lie far below the limit and widen sigma, so mean + "
              "3 sigma can stand above the worst sample. The table gives the worst sample with its second and "
              "third harmonic, and mean + 3 sigma of each harmonic in dB.", ""]
    body = []
    for point in POINTS:
        values = found[("tran", point)]["values"]
        seed, worst = CRITERIA[0].worst(values["thd_db"], seeds)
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
    for point in POINTS:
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
    for point in POINTS:
        for bench in BENCHES:
            samples = found[(bench, point)]
            missed_rows = ", ".join(samples["missed_rows"]) or "none"
            body.append([bench, str(point), f"`{samples['command']}`", str(samples["status"]), missed_rows])
    lines += [table(["Bench", "Point", "Command", "Exit", "Rows missed by signoff sim"], body), ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


# MAIN

def runs_command(arguments):
    for point in POINTS:
        for bench in BENCHES:
            print(bench, point.corner, f"{point.temp:g}", f"{point.vdd:g}", RUNS)


def table_command(arguments):
    # A note of an earlier run must not outlive a failure.
    arguments.out.unlink(missing_ok=True)

    found, described = read_all(arguments.folder)
    verdicts = judge(found)
    rows = {row.name: row for row in mc.bench_rows(read_config(arguments.config), "offset")}
    for name in ("offset", "psrr"):
        if name not in rows:
            raise AcceptanceError(f"{arguments.config}: no {name} row of the offset bench")
    write_note(arguments.out, found, described, verdicts, arguments.command, rows)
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

    runs = commands.add_parser("runs", help="print each bench and point to run: bench, corner, temp, vdd, runs")
    runs.set_defaults(handler=runs_command)

    note = commands.add_parser("table", help="write the note from the samples files of make mc")
    note.add_argument("folder", type=Path, help="the --out folder of mc.py")
    note.add_argument("--command", required=True, help="the command of the run, for the note")
    note.add_argument("--config", type=Path, default=mc.CONFIG)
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
