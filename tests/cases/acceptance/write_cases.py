"""Write the test inputs of make acceptance: samples files as mc.py writes
them, and a values file as a sign-off run leaves it, for the case config."""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
COMMIT = "1c88770"
RUNS = 40

# Base and spread of each figure, by bench; a point adds its own shift
FIGURES = {
    "ac": {"idd_ua": (150.0, 5.0), "window_cm_err_mv": (10.0, 3.0), "dc_gain_db": (38.0, 1.0),
           "excess_phase_deg": (2.0, 0.5)},
    "tran": {"thd_db": (-55.0, 3.0), "hd2_db": (-70.0, 4.0), "hd3_db": (-56.0, 3.0), "cm_settle_ns": (150.0, 30.0)},
    "offset": {"vos_mv": (0.5, 2.0), "psrr_db": (60.0, 5.0), "cm_setting_err_mv": (-5.0, 4.0)},
}

# Point, benches, shift: the three fixed points, then the worst points that values.csv gives
RUNS_OF_CASE = [
    (("tt", 27.0, 3.3), ("ac", "tran", "offset"), 0.0),
    (("ss_lo", -40.0, 3.0), ("ac", "tran", "offset"), 0.5),
    (("fs_lo", -40.0, 3.0), ("ac", "tran", "offset"), 1.0),
    (("fs_lo", 125.0, 3.6), ("ac",), 1.5),
    (("ss", 125.0, 3.0), ("ac", "tran"), 2.0),
    (("fs_lo", -40.0, 3.6), ("ac",), 1.25),
]

# Rows of the case config: base value, step between points, worst value and its point
CORNERS = ("tt", "ss", "ss_lo", "fs_lo")
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (3.0, 3.6)
ROWS = [
    ("supply_current", "uA", 200.0, 1.0, 240.0, ("ss", 125.0, 3.0)),
    ("tune_low", "MHz", 8.0, -0.01, 9.5, ("tt", 27.0, 3.0)),
    ("window_cm", "mV", 5.0, 0.1, 20.0, ("fs_lo", 125.0, 3.6)),
    ("dc_gain", "dB", 55.0, -0.2, 40.0, ("ss", 125.0, 3.0)),
    ("excess_phase", "deg", 2.0, 0.05, 4.0, ("fs_lo", -40.0, 3.6)),
    ("thd", "dB", -55.0, 0.3, -45.0, ("fs_lo", -40.0, 3.0)),
    ("cm_settle", "ns", 150.0, 2.0, 250.0, ("ss", 125.0, 3.0)),
]


def pattern(seed):
    return round(((seed - 1) * 7 % RUNS - 19.5) / 19.5, 4)


def samples(bench, point, shift):
    corner, temp, vdd = point
    command = (f"signoff sim signoff/nq_lpf.toml {bench} --corner {corner} --schematic --samples {RUNS} "
               f"--at temp={temp:g} --at vdd={vdd:.1f}")
    figures = {figure: [round(base + shift + spread * pattern(seed), 4) for seed in range(1, RUNS + 1)]
               for figure, (base, spread) in FIGURES[bench].items()}
    return {"bench": bench, "corner": corner, "temp": temp, "vdd": vdd, "runs": RUNS,
            "seeds": list(range(1, RUNS + 1)), "commit": COMMIT, "command": command, "signoff_status": 0,
            "missed_rows": [], "repeated": ["fcut_mid"], "figures": figures,
            "written_by": "tests/cases/acceptance/write_cases.py"}


def values():
    lines = ["row,where,value,unit,netlist"]
    for name, unit, base, step, worst, at in ROWS:
        for index, point in enumerate((corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in VDDS):
            value = worst if point == at else round(base + step * (index % 5), 4)
            lines.append(f"{name},{point[0]} temp={point[1]:.1f} vdd={point[2]:.1f},{value:g},{unit},schematic")
    return "\n".join(lines) + "\n"


def main():
    folder = HERE / "samples"
    folder.mkdir(exist_ok=True)
    for point, benches, shift in RUNS_OF_CASE:
        for bench in benches:
            corner, temp, vdd = point
            name = f"{bench}_{corner}_{temp:g}C_{vdd:g}V_{RUNS}runs.json"
            (folder / name).write_text(json.dumps(samples(bench, point, shift), indent=1) + "\n")
    (HERE / "values.csv").write_text(values())


if __name__ == "__main__":
    main()
