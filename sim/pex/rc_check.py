import argparse
import math
import re
import sys
from pathlib import Path

# Largest change that wire resistance may make to a figure of the ac bench,
# as a fraction of the C-only value or in the figure's own unit.
RELATIVE = {
    "fc_min_mhz": 0.02,
    "fc_max_mhz": 0.02,
    "tune_ratio": 0.02,
    "vc_10mhz_v": 0.02,
    "idd_ua": 0.02,
}
ABSOLUTE = {
    "dc_gain_db": 0.5,
    "excess_phase_deg": 0.5,
    "window_cm_err_mv": 1.0,
}
FIGURES = list(RELATIVE) + list(ABSOLUTE)
RESULT = re.compile(r"^ac (\S+) (.*?): (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CheckError(Exception):
    pass


def figures(path):
    """Figures of the one ac result line that `signoff sim` printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    results = [RESULT.match(line) for line in lines]
    results = [match for match in results if match]
    if len(results) != 1:
        raise CheckError(f"{path}: {len(results)} ac result lines, expected one")
    values = {}
    for item in results[0].group(3).split(", "):
        name, equals, text = item.partition("=")
        if not equals:
            raise CheckError(f"{path}: cannot read '{item}'")
        values[name] = text
    out = {}
    for name in FIGURES:
        if name not in values:
            raise CheckError(f"{path}: no {name}")
        if not NUMBER.match(values[name]):
            raise CheckError(f"{path}: {name} = {values[name]} is not one number")
        out[name] = float(values[name])
        if not math.isfinite(out[name]):
            raise CheckError(f"{path}: {name} is not finite")
    return results[0].group(1), results[0].group(2), out


def compare(c_only, with_r):
    """One row per figure: name, C-only, rc, change, allowed, within."""
    rows = []
    for name in FIGURES:
        change = with_r[name] - c_only[name]
        if name in RELATIVE:
            if c_only[name] == 0:
                raise CheckError(f"{name} is zero in the C-only run")
            allowed = RELATIVE[name] * abs(c_only[name])
        else:
            allowed = ABSOLUTE[name]
        rows.append((name, c_only[name], with_r[name], change, allowed, abs(change) <= allowed))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the ac figures of the C-only and the rc netlist.")
    parser.add_argument("c_only", help="output of signoff sim with parasitics = \"c\"")
    parser.add_argument("with_r", help="output of the same run with parasitics = \"rc\"")
    args = parser.parse_args(argv)
    try:
        corner_c, point_c, c_only = figures(args.c_only)
        corner_r, point_r, with_r = figures(args.with_r)
        if (corner_c, point_c) != (corner_r, point_r):
            raise CheckError(f"the runs are at different points: {corner_c} {point_c} and {corner_r} {point_r}")
        rows = compare(c_only, with_r)
    except CheckError as error:
        print(f"rc_check: {error}", file=sys.stderr)
        return 1

    print(f"ac bench at {corner_c} {point_c}")
    print(f"{'figure':<18} {'c':>12} {'rc':>12} {'change':>10} {'allowed':>10}")
    for name, c_value, r_value, change, allowed, within in rows:
        mark = "" if within else "  OUTSIDE"
        print(f"{name:<18} {c_value:>12.5g} {r_value:>12.5g} {change:>+10.4g} {allowed:>10.4g}{mark}")
    if all(row[5] for row in rows):
        print("wire resistance moves every figure less than allowed")
        return 0
    print("wire resistance moves a figure more than allowed")
    return 3


if __name__ == "__main__":
    sys.exit(main())
