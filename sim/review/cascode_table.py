import pathlib
import re
import sys

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLUMNS = [
    ("nfet_vth_v", "nVth"),
    ("pfet_vth_v", "pVth"),
    ("pfet_diode_id_ua", "pId_uA"),
    ("replica_id_at_1v5_ua", "repId_uA"),
    ("stack_replica_vds_v", "st_Vds"),
    ("stack_replica_sat_margin_v", "st_marg"),
    ("stack_replica_current_ratio", "st_Irep"),
    ("stack_output_current_ratio", "st_Iout"),
    ("wide_replica_sat_margin_v", "ws_marg"),
    ("wide_replica_current_ratio", "ws_Irep"),
    ("wide_output_current_ratio", "ws_Iout"),
    ("wide_output_cascode_margin_v", "ws_casc"),
    ("wide_input_cascode_margin_v", "ws_cin"),
    ("wide_mirror_margin_v", "ws_min"),
    ("wide_output_mirror_margin_v", "ws_mout"),
    ("wide_bias_replica_margin_v", "ws_bias"),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_passes(log):
    text = log.read_text()
    if re.search(r"error|fatal|not found", text, re.IGNORECASE):
        sys.exit(f"{log}: ngspice reported an error")
    passes = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "pfet_w_um":
            passes.append({})
        passes[-1][name] = float(value)
    return passes


run = pathlib.Path(sys.argv[1])
table = {corner: read_passes(run / f"{corner}.log") for corner in CORNERS}

sizes = len(table["tt"])
if sizes != 3 or any(len(passes) != sizes for passes in table.values()):
    sys.exit("expected three pfet sizes at every corner")

for index in range(sizes):
    first = table["tt"][index]
    print(f"\npfet W/L = {first['pfet_w_um']:g}/{first['pfet_l_um']:g} um, -40 C, VDD = 3.0 V, VC = 1.6 V")
    print("corner " + " ".join(f"{title:>9}" for _, title in COLUMNS))
    for corner in CORNERS:
        figures = table[corner][index]
        missing = [name for name, _ in COLUMNS if name not in figures]
        if missing:
            sys.exit(f"{corner}: missing {', '.join(missing)}")
        print(f"{corner:6} " + " ".join(f"{figures[name]:9.3f}" for name, _ in COLUMNS))

slow = min(CORNERS, key=lambda corner: table[corner][0]["pfet_diode_id_ua"])
print(f"\nslow_pfet_corner = {slow}")
