"""Model loading and ngspice runs for the filter studies in this folder."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined")
CELLS = ["nq_quad", "nq_gm", "nq_cmfb", "nq_lpf"]

# Per-finger binning, as signoff runs the benches, so that the studies pick
# the same model bins as the benches for every multi-finger device.
INIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"

# Passive corner of each process corner in the specification.
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}


class RunFailed(Exception):
    pass


def header(process, temperature, supply):
    if not (LIBRARY / "sky130.lib.spice").is_file():
        raise RunFailed(f"no sky130 model library under {LIBRARY}")
    passive = PASSIVES[process]
    lines = [f".lib {LIBRARY}/sky130.lib.spice {process}"]
    # The kit pairs its passive corners with typical devices only, so the
    # passive parameters are loaded over the process section.
    if passive != "nom":
        lines += [f".include {LIBRARY}/continuous/parameters_res_{passive}.spice",
                  f".include {LIBRARY}/continuous/parameters_cap_{passive}.spice"]
    lines += [f".temp {temperature}", f".param vdd={supply}"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def body(path):
    """A deck without its title line."""
    return Path(path).read_text().split("\n", 1)[1]


def run(folder, name, title, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    (folder / f"{name}.sp").write_text(f"* {title}\n{deck}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise RunFailed("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n")
           if re.search(r"^\s*(Error|Fatal)\b|error:|singular matrix|aborted|Timestep too small", line, re.I)]
    if done.returncode != 0 or bad:
        raise RunFailed(f"{folder / name}.log: {(bad or [f'exit code {done.returncode}'])[0]}")
    return log


def setting(folder, process, temperature, supply):
    """The 10 MHz setting found by the ac bench's own bisection."""
    title = f"ac bench at {process} {temperature} C {supply} V"
    # Included where it stands, so that it finds its shared setting file.
    log = run(folder, "ac", title, header(process, temperature, supply) + f'.include "{ROOT / "benches/ac.sp"}"\n')
    found = re.search(r"^vc_10mhz_v = (\S+)", log, re.M)
    if not found:
        raise RunFailed(f"{folder}/ac.log: the bisection found no 10 MHz setting")
    return float(found[1]), log
