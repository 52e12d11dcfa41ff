import argparse
import re
import sys
from pathlib import Path

import wiring

# Conducting layers from li up, with their labels, the cuts below them and the
# names of their types in the Magic tech file's extract section.
WIRES = [
    ("li", (67, 20), (67, 5), (66, 44), "allli"),
    ("met1", (68, 20), (68, 5), (67, 44), "allm1"),
    ("met2", (69, 20), (69, 5), (68, 44), "allm2"),
    ("met3", (70, 20), (70, 5), (69, 44), "allm3"),
]
DIFF = (65, 20)
POLY = (66, 20)
COEFFICIENT = re.compile(r"^(defaultareacap|defaultperimeter)\s+(\S+)\s+(\S+)\s+([-+.\deE]+)$")


def coefficients(tech):
    """Nominal area (aF/um^2) and fringe (aF/um) capacitance to substrate of
    every wire type, from the extract section of a Magic tech file."""
    found = {}
    section, nominal = False, True
    for line in Path(tech).read_text().splitlines():
        words = line.split()
        if words[:1] == ["extract"]:
            section = True
        elif section and words[:1] == ["end"]:
            break
        elif section and words[:1] == ["variants"]:
            nominal = words[1] == "*" or "()" in words[1].split(",")
        elif section and nominal and (match := COEFFICIENT.match(line.strip())):
            key = (match.group(2), match.group(1))
            if key in found:
                raise wiring.WiringError(f"{tech}: {match.group(1)} of {match.group(2)} given twice")
            found[key] = float(match.group(4))
    table = {}
    for name, _, _, _, kind in WIRES:
        for statement in ("defaultareacap", "defaultperimeter"):
            if (kind, statement) not in found:
                raise wiring.WiringError(f"{tech}: no nominal {statement} of {kind}")
        table[name] = (found[kind, "defaultareacap"], found[kind, "defaultperimeter"])
    return table


def net_shapes(gds, cell_name, net_name):
    """Area (um^2) and perimeter (um) of one labelled net on each wire layer,
    traced from li to met3 through the cuts and the diffusion beside gates."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise wiring.WiringError(f"no cell {cell_name} in {gds}")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(number, datatype, name):
        return extractor.make_layer(layout.layer(number, datatype), name)

    # Source and drain only, so that no channel joins two nets.
    below = polygons(*DIFF, "diff") - polygons(*POLY, "poly")
    extractor.register(below, "source_drain")
    extractor.connect(below)
    layers = {}
    for name, drawing, label, cut, _ in WIRES:
        wire = polygons(*drawing, name)
        via = polygons(*cut, f"{name}_cut")
        text = extractor.make_text_layer(layout.layer(*label), f"{name}_label")
        extractor.connect(wire)
        extractor.connect(via)
        extractor.connect(wire, via)
        extractor.connect(via, below)
        extractor.connect(wire, text)
        layers[name] = wire
        below = wire
    extractor.extract_netlist()

    net = extractor.netlist().circuit_by_name(cell_name).net_by_name(net_name)
    if net is None:
        raise wiring.WiringError(f"no net {net_name} in {cell_name} of {gds}")
    geometry = {}
    for name, wire in layers.items():
        shapes = extractor.shapes_of_net(net, wire, True).merged()
        geometry[name] = (shapes.area() * layout.dbu**2, shapes.perimeter() * layout.dbu)
    return geometry


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand estimate of one net's wiring capacitance to substrate.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("net")
    parser.add_argument("netlist", help="Magic's netlist of the same cell")
    parser.add_argument("--tech", required=True, help="the kit's Magic tech file")
    args = parser.parse_args(argv)
    try:
        table = coefficients(args.tech)
        geometry = net_shapes(args.gds, args.cell, args.net)
        parts = wiring.Netlist(args.netlist).parts(args.net)
    except (OSError, RuntimeError, wiring.WiringError) as error:
        print(f"hand_check.py: {error}", file=sys.stderr)
        return 1

    print(f"{args.net} in {args.cell}: layer, area um^2, perimeter um, area and fringe aF/um^2 and aF/um, fF")
    estimate = 0.0
    for name, (area, perimeter) in geometry.items():
        per_area, per_edge = table[name]
        capacitance = (area * per_area + perimeter * per_edge) * 1e-3
        estimate += capacitance
        print(f"  {name:<5} {area:9.3f} {perimeter:9.3f} {per_area:7.2f} {per_edge:7.2f} {capacitance:8.3f}")
    magic = sum(parts.values()) * 1e15
    print(f"hand estimate to substrate: {estimate:.3f} fF")
    print(f"Magic, all wiring of {args.net}: {magic:.3f} fF, hand estimate / Magic = {estimate / magic:.2f}")
    if not 0.5 <= estimate / magic <= 2:
        print("hand_check.py: the two figures are more than a factor of 2 apart", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
