"""Common-mode conductance of nq_lpf at 2 MHz at the 10 MHz setting."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit import ROOT, PASSIVES, RunFailed, body, header, run, setting

HERE = Path(__file__).resolve().parent
POINTS = [("tt", 27, 3.3), ("ff", -40, 3.6)]
ADMITTANCE_TOLERANCE = 0.1


def consistent(by_ac, by_transient, tolerance=ADMITTANCE_TOLERANCE):
    return by_ac > 0 and by_transient > 0 and abs(by_transient / by_ac - 1) <= tolerance


def probe(point, runs):
    process, temperature, supply = point
    folder = runs / f"{process}_{temperature}_{supply}"
    vc, _ = setting(folder, *point)
    deck = body(HERE / "cm_conductance.sp").replace(".param vcset=1.2", f".param vcset={vc}")
    log = run(folder, "cm", f"common-mode conductance at {process} {temperature} C {supply} V", header(*point) + deck)
    conductance = re.search(r"^cm_conductance_us\s*=\s*(\S+)", log, re.M)
    admittance = re.search(r"^cm_admittance_us\s*=\s*(\S+)", log, re.M)
    swing = re.search(r"Fourier analysis for vcm:.*?^\s*1\s+2(?:000000|e\+06)\s+(\S+)", log, re.S | re.M)
    if not conductance or not admittance or not swing:
        raise RunFailed(f"{folder}/cm.log: no common-mode conductance")
    # A 1 uA tone in the transient must give the admittance of the .ac.
    transient = 1e-6 / float(swing[1]) * 1e6
    if not consistent(float(admittance[1]), transient):
        raise RunFailed(f"{folder}/cm.log: admittance {float(admittance[1]):.1f} uS by .ac but {transient:.1f} uS by transient")
    return vc, float(conductance[1])


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/probe"
    with ThreadPoolExecutor(len(POINTS)) as pool:
        results = list(pool.map(lambda point: probe(point, runs), POINTS))
    print("| Corner | Passives | VC at 10 MHz (V) | Common-mode conductance at 2 MHz (uS per output) |")
    print("| --- | --- | --- | --- |")
    for (process, temperature, supply), (vc, conductance) in zip(POINTS, results):
        print(f"| {process} {temperature} C {supply} V | {PASSIVES[process]} | {vc:.4f} | {conductance:.0f} |")


if __name__ == "__main__":
    try:
        main()
    except RunFailed as error:
        sys.exit(f"probe: {error}")
