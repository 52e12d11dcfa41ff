import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sim" / "mc"))
import mc  # noqa: E402

CONFIG = ROOT / "signoff" / "crossings.toml"
OUT = ROOT / "build" / "crossings" / "crossings.md"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
BENCHES = ("ac", "tran")
MISSED = 3  # exit status when the table holds a missed row

NUMBER = mc.NUMBER
NOT_FINITE = mc.NOT_FINITE
POINT = re.compile(r"^(?P<corner>\w+) temp=(?P<temp>\S+) vdd=(?P<vdd>\S+)$")
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[^_]+)_vdd_(?P<vdd>[^_]+)$")

# What signoff sim prints: a line per run, a verdict per row and the closing line
SIGNOFF_RUN = re.compile(r"^(?P<bench>\w+) (?P<point>\w+ temp=\S+ vdd=\S+): (?P<body>.*)$")
SIGNOFF_FIGURES = re.compile(r"^\w+=\S")
SIGNOFF_ROW = mc.SIGNOFF_ROW
SIGNOFF_UNMEASURED = re.compile(r"^row (\w+), not measured: ")
SIGNOFF_CLOSING = mc.SIGNOFF_CLOSING


class CrossingError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    try:
        return mc.read_toml(path)
    except mc.McError as error:
        raise CrossingError(str(error)) from None


def read_tables(path):
    """The configuration first, then every file it includes, at any depth.
    Included paths are relative to the project's root, as signoff reads them."""
    tables = [read_toml(path)]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += read_tables(ROOT / name)
    return tables


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str | None
    cap: str | None


def corners_of(table):
    return [Corner(entry.get("name", ""), entry.get("process", ""), entry.get("res"), entry.get("cap"))
            for entry in table.get("corner", [])]


def crossing_name(process, passive):
    return f"{process} with res and cap {passive}"


def lacking_crossings(held):
    """Process and passive pairs that no held corner stands for."""
    covered = {(corner.process, corner.res) for corner in held if corner.res is not None and corner.res == corner.cap}
    return {(process, passive) for process in PROCESSES for passive in PASSIVES} - covered


def check_crossings(path):
    """The configuration's own corners, which must be exactly the pairs that
    its included files lack."""
    tables = read_tables(path)
    own = corners_of(tables[0])
    held = [corner for table in tables[1:] for corner in corners_of(table)]
    if not own:
        raise CrossingError(f"{path}: no corner of its own")

    pairs = {}
    for corner in own:
        if corner.process not in PROCESSES:
            raise CrossingError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                                f"not one of {', '.join(PROCESSES)}")
        if corner.res not in PASSIVES or corner.cap != corner.res:
            raise CrossingError(f"{path}: corner {corner.name} has res {corner.res} and cap {corner.cap}, "
                                f"not both low or both high")
        pair = (corner.process, corner.res)
        if pair in pairs:
            raise CrossingError(f"{path}: corners {pairs[pair]} and {corner.name} are both "
                                f"{crossing_name(*pair)}")
        pairs[pair] = corner.name

    lacking = lacking_crossings(held)
    order = [(process, passive) for process in PROCESSES for passive in PASSIVES]
    absent = [pair for pair in order if pair in lacking and pair not in pairs]
    extra = [pair for pair in order if pair in pairs and pair not in lacking]
    problems = [f"{crossing_name(*pair)} is lacking" for pair in absent]
    problems += [f"corner {pairs[pair]} ({crossing_name(*pair)}) is held by the included files already"
                 for pair in extra]
    if problems:
        raise CrossingError(f"{path}: " + "; ".join(problems))
    return own


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    # Margin and limit text are mc.py's, so both reports judge a bound alike
    def bound(self):
        return mc.Row(self.name, self.figure, self.minimum, self.maximum, self.unit, False, None)

    def margin(self, value):
        return self.bound().margin(value)

    def limit(self):
        return self.bound().limit()


def binding_rows(tables):
    """Binding rows of the ac and tran benches, in the order of the files.
    A sampled row is left out, because the crossings run without mismatch."""
    rows = []
    for table in reversed(tables):
        for entry in table.get("spec", []):
            bench, _, figure = entry.get("figure", "").partition(".")
            if bench not in BENCHES or entry.get("stretch") or entry.get("samples"):
                continue
            row = Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""))
            if row.minimum is None and row.maximum is None:
                raise CrossingError(f"row {row.name} has neither min nor max, so it has no worst value")
            rows.append(row)
    if not rows:
        raise CrossingError("no binding row of the ac or tran bench in the configuration")
    return rows


# POINTS

@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def number_list(text, name):
    values = []
    for item in text.split(","):
        if not NUMBER.fullmatch(item.strip()):
            raise CrossingError(f"{name} {text!r} is not a list of numbers with commas between them")
        values.append(float(item))
    return values


def grid(corners, temps, vdds):
    return [Point(corner, temp, vdd) for corner in corners for temp in temps for vdd in vdds]


def find_point(points, corner, temp, vdd, source):
    """The asked-for point that the printed corner, temperature and supply name."""
    try:
        temp, vdd = float(temp), float(vdd)
    except ValueError:
        raise CrossingError(f"{source}: temperature {temp!r} or supply {vdd!r} is not a number") from None
    for point in points:
        if point.corner == corner and math.isclose(point.temp, temp, abs_tol=1e-9) \
                and math.isclose(point.vdd, vdd, abs_tol=1e-9):
            return point
    raise CrossingError(f"{source}: {corner} {temp:g} C {vdd:g} V is not one of the points asked for")


def parse_number(text, source):
    text = text.strip()
    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    elif not NOT_FINITE.fullmatch(text):
        raise CrossingError(f"{source}: {text!r} is not a number")
    raise CrossingError(f"{source}: {text} is not finite")


# SIGNOFF OUTPUT

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CrossingError(f"{path}: empty")
    return text


def read_signoff_output(path, points):
    """Verdict of every row that signoff sim judged. Every run must have
    printed its figures, once, and every other line must be a row or the
    closing line."""
    text = read_text(path)
    runs = {}
    verdicts = {}
    closed = False
    for line in text.splitlines():
        if not line.strip():
            continue
        run = SIGNOFF_RUN.match(line)
        if run:
            if run["bench"] not in BENCHES:
                raise CrossingError(f"{path}: run of bench {run['bench']}, not one of {', '.join(BENCHES)}")
            point = POINT.match(run["point"])
            where = find_point(points, point["corner"], point["temp"], point["vdd"], path)
            key = (run["bench"], where)
            if not SIGNOFF_FIGURES.match(run["body"]):
                raise CrossingError(f"{path}: run {run['bench']} at {where} voided: {run['body']}")
            if key in runs:
                raise CrossingError(f"{path}: run {run['bench']} at {where} printed twice")
            runs[key] = line
            continue
        row = SIGNOFF_ROW.match(line)
        if row:
            verdicts[row.group(1)] = row.group(2)
            continue
        unmeasured = SIGNOFF_UNMEASURED.match(line)
        if unmeasured:
            raise CrossingError(f"{path}: row {unmeasured.group(1)} not measured: {line.strip()}")
        if SIGNOFF_CLOSING.match(line):
            closed = True
            continue
        raise CrossingError(f"{path}: signoff sim printed a line that is not a run, a row or its closing line: "
                            f"{line.strip()!r}")

    for bench in BENCHES:
        for point in points:
            if (bench, point) not in runs:
                raise CrossingError(f"{path}: run {bench} at {point} missing")
    if not closed:
        raise CrossingError(f"{path}: no closing line, so signoff sim did not finish")
    return verdicts


def check_run_folders(folder, points):
    """A run folder with its log for every bench at every point, and no other."""
    for bench in BENCHES:
        runs = Path(folder) / "spec" / bench
        if not runs.is_dir():
            raise CrossingError(f"{runs}: run folder missing")
        found = set()
        for path in sorted(runs.iterdir()):
            match = FOLDER.match(path.name)
            if not match:
                raise CrossingError(f"{path}: not a run of a corner at a temperature and supply")
            found.add(find_point(points, match["corner"], match["temp"], match["vdd"], path))
            read_text(path / "run.log")
        for point in points:
            if point not in found:
                raise CrossingError(f"{runs}: run {bench} at {point} missing")


def read_values(path, rows, points):
    """Value of every row at every point, from signoff's values.csv."""
    path = Path(path)
    read_text(path)
    by_name = {row.name: row for row in rows}
    values = {row.name: {} for row in rows}
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if not columns <= set(reader.fieldnames or []):
            raise CrossingError(f"{path}: header {reader.fieldnames} lacks one of {', '.join(sorted(columns))}")
        for line, entry in enumerate(reader, 2):
            source = f"{path}:{line}"
            if None in entry or None in entry.values():
                raise CrossingError(f"{source}: not {len(reader.fieldnames)} fields")
            row = by_name.get(entry["row"])
            if row is None:
                continue
            where = POINT.match(entry["where"])
            if not where:
                raise CrossingError(f"{source}: {entry['where']!r} is not a corner, temperature and supply")
            point = find_point(points, where["corner"], where["temp"], where["vdd"], source)
            if entry["netlist"] != "schematic":
                raise CrossingError(f"{source}: netlist {entry['netlist']!r}, expected the schematic")
            if entry["unit"] != row.unit:
                raise CrossingError(f"{source}: unit {entry['unit']!r} of row {row.name}, "
                                    f"the limits give {row.unit!r}")
            if point in values[row.name]:
                raise CrossingError(f"{source}: row {row.name} at {point} given twice")
            values[row.name][point] = parse_number(entry["value"], f"{source}: row {row.name} at {point}")

    for row in rows:
        for point in points:
            if point not in values[row.name]:
                raise CrossingError(f"{path}: row {row.name} has no value at {point}")
    return values


# WORST VALUES

@dataclass(frozen=True)
class Worst:
    point: Point
    value: float
    margin: float

    @property
    def met(self):
        return self.margin >= 0


def worst(row, values, points):
    """The value with the least margin; the first in point order on a tie."""
    margins = [row.margin(values[point]) for point in points]
    index = min(range(len(points)), key=lambda index: (margins[index], index))
    return Worst(points[index], values[points[index]], margins[index])


# REPORT

number = mc.number
table = mc.table


def commit():
    try:
        return mc.commit()
    except mc.McError as error:
        raise CrossingError(str(error)) from None


def write_report(out, corners, temps, vdds, rows, values, worsts, command, status):
    points = grid([corner.name for corner in corners], temps, vdds)
    temp_text = " and ".join(f"{temp:g}" for temp in temps)
    vdd_text = " and ".join(f"{vdd:g}" for vdd in vdds)
    lines = ["# Crossings of process and passive corners", ""]
    run = f"Run by `{command}` (exit {status})." if command else "Read as they stood, without a new run."
    if not command:
        view = "on the netlists that signoff simulated"
    elif "--schematic" in command.split():
        view = "on the schematic"
    else:
        view = "on the schematic nq_lpf, with the extracted nq_gm and nq_cmfb in the ac bench,"
    lines += [f"The ac and tran benches {view} at {temp_text} C and {vdd_text} V, at every process "
              f"corner with both passive extremes that the limits file does not hold as a corner. {run} "
              f"Commit {commit()}. The figures are those of signoff's values.csv, and the limits are the rows' "
              f"own.", ""]
    lines += [table(["Corner", "Process", "res and cap"],
                    [[corner.name, corner.process, corner.res] for corner in corners]), ""]

    lines += ["## Worst value of each row", ""]
    summary = []
    for row in rows:
        found = worsts[row.name]
        summary.append([row.name, f"{row.bench}.{row.figure}", row.limit(), number(found.value), str(found.point),
                        number(found.margin), "met" if found.met else "**missed**"])
    lines += [table(["Row", "Figure", "Limit", "Worst", "Point", "Margin", "Status"], summary), ""]

    lines += ["## Values at every point", "", "A value outside its row's limit is in bold.", ""]
    for bench in BENCHES:
        own = [row for row in rows if row.bench == bench]
        header = ["Corner", "Temperature (C)", "Supply (V)"]
        header += [f"{row.name} ({row.unit})" if row.unit else row.name for row in own]
        body = []
        for point in points:
            cells = [point.corner, f"{point.temp:g}", f"{point.vdd:g}"]
            for row in own:
                value = values[row.name][point]
                cells.append(number(value) if row.margin(value) >= 0 else f"**{number(value)}**")
            body.append(cells)
        lines += [f"### {bench}", "", table(header, body), ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


# MAIN

def corners_command(arguments):
    print(",".join(corner.name for corner in check_crossings(arguments.config)))


def table_command(arguments):
    # A table of an earlier run must not outlive a failure.
    arguments.out.unlink(missing_ok=True)

    corners = check_crossings(arguments.config)
    rows = binding_rows(read_tables(arguments.config))
    temps = number_list(arguments.temps, "--temps")
    vdds = number_list(arguments.vdds, "--vdds")
    points = grid([corner.name for corner in corners], temps, vdds)

    verdicts = read_signoff_output(arguments.signoff_output, points)
    check_run_folders(arguments.folder, points)
    values = read_values(Path(arguments.folder) / "spec" / "values.csv", rows, points)
    worsts = {row.name: worst(row, values[row.name], points) for row in rows}

    # The table only reports figures, so it must agree with signoff's verdicts.
    for row in rows:
        said = verdicts.get(row.name)
        if said is None:
            raise CrossingError(f"{arguments.signoff_output}: no verdict on row {row.name}")
        mark = "met" if worsts[row.name].met else "missed"
        if said != mark:
            raise CrossingError(f"row {row.name}: signoff sim says {said}, the figures say {mark} "
                                f"({number(worsts[row.name].value)} at {worsts[row.name].point})")
    missed = [row for row in rows if not worsts[row.name].met]
    if arguments.signoff_status != 0 and not missed:
        raise CrossingError(f"signoff sim exited with {arguments.signoff_status} and missed no row")
    if arguments.signoff_status == 0 and missed:
        raise CrossingError(f"signoff sim exited with 0 but missed row {missed[0].name}")

    write_report(arguments.out, corners, temps, vdds, rows, values, worsts, arguments.command,
                 arguments.signoff_status)
    print(f"crossings: wrote {arguments.out}")
    if missed:
        listed = ", ".join(f"{row.name} ({number(worsts[row.name].value)} at {worsts[row.name].point})"
                           for row in missed)
        print(f"crossings: missed {listed}", file=sys.stderr)
        return MISSED
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst ac and tran figures at the process and passive crossings.")
    commands = parser.add_subparsers(dest="command_name", required=True)

    corners = commands.add_parser("corners", help="check the crossing corners and print their names")
    corners.add_argument("config", type=Path, nargs="?", default=CONFIG)
    corners.set_defaults(handler=corners_command)

    report = commands.add_parser("table", help="write the table of a finished signoff sim run")
    report.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    report.add_argument("--config", type=Path, default=CONFIG)
    report.add_argument("--temps", required=True, help="temperatures with commas between them")
    report.add_argument("--vdds", required=True, help="supplies with commas between them")
    report.add_argument("--signoff-output", type=Path, required=True)
    report.add_argument("--signoff-status", type=int, required=True)
    report.add_argument("--command", help="the signoff sim command, for the report")
    report.add_argument("--out", type=Path, default=OUT)
    report.set_defaults(handler=table_command)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.handler(arguments)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    sys.exit(status or 0)


if __name__ == "__main__":
    main()
