import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^[+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?$", re.IGNORECASE)
NEGATIVE = re.compile(r"^-(\d+\.?\d*|\.\d+)")
LIMIT_PCT = 2.0

# FILTER CONNECTIONS
# Ports of each copy in nq_lpf that land on a filter net of another name; every
# other port keeps its name. gm2's inputs are crossed onto the outputs.
FILTER_COPIES = {
    "G1": ("nq_gm", {}),
    "G2": ("nq_gm", {"INP": "OUTN", "INN": "OUTP"}),
    "CM": ("nq_cmfb", {}),
}
FILTER_PINS = {"nq_gm": ("INP", "INN", "OUTP", "OUTN"), "nq_cmfb": ("OUTP", "OUTN")}
FILTER_NODES = ("OUTP", "OUTN")


class WiringError(Exception):
    pass


def value(text, where):
    if NEGATIVE.match(text):
        raise WiringError(f"{where}: negative value {text}")
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: value {text} is not a number")
    number = float(match.group(1) + (match.group(2) or "")) * SCALE[(match.group(3) or "").lower()]
    if not math.isfinite(number):
        raise WiringError(f"{where}: value {text} is not finite")
    return number


class Netlist:
    """The wiring of one Magic netlist: capacitors between nodes, and the nodes
    that wire resistors join into nets."""

    def __init__(self, path):
        self.path = Path(path)
        self.name = None
        self.ports = []
        self.parent = {}
        self.capacitors = []
        self.tied = set()
        try:
            text = self.path.read_text()
        except OSError as error:
            raise WiringError(f"cannot read {path}: {error.strerror}") from None
        for number, line in logical_lines(text):
            self.read_line(line, f"{self.path.name} line {number}")
        self.nets = self.name_nets()

    def node(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def read_line(self, line, where):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and len(fields) >= 2:
            if self.name is not None:
                raise WiringError(f"{where}: second subcircuit {fields[1]} after {self.name}")
            self.name = fields[1]
            self.ports = fields[2:]
            for port in fields[2:]:
                self.node(port)
        elif head in (".ends", ".end"):
            pass
        elif head.startswith("x"):
            # Terminals run up to the model name, which the parameters follow.
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            if not terminals:
                raise WiringError(f"{where}: device without terminals: {line}")
            for terminal in terminals:
                self.node(terminal)
        elif head.startswith("cw") and len(fields) == 4:
            self.capacitors.append((fields[1], fields[2], value(fields[3], where)))
            self.node(fields[1])
            self.node(fields[2])
        elif head.startswith("rw") and len(fields) == 4:
            value(fields[3], where)
            self.parent[self.node(fields[1])] = self.node(fields[2])
        elif head.startswith("r") and len(fields) == 4 and "0" in fields[1:3]:
            value(fields[3], where)
            self.tied.add(fields[2] if fields[1] == "0" else fields[1])
        else:
            raise WiringError(f"{where}: not a line of a Magic netlist: {line}")

    def name_nets(self):
        """Name each group of joined nodes after its one member without a
        Magic suffix (OUTP for OUTP__label1xn3), or after that suffix's stem."""
        groups = defaultdict(list)
        for name in self.parent:
            groups[self.node(name)].append(name)
        nets = {}
        for members in groups.values():
            plain = [name for name in members if "__" not in name]
            stems = {name.split("__")[0] for name in members}
            if len(plain) > 1:
                raise WiringError(f"{self.path.name}: wire resistors join nets {', '.join(sorted(plain))}")
            if not plain and len(stems) > 1:
                raise WiringError(f"{self.path.name}: wire resistors join nodes of {', '.join(sorted(stems))}")
            net = plain[0] if plain else stems.pop()
            for name in members:
                nets[name] = net
        return nets

    def ground(self, supply):
        if supply not in self.nets.values():
            raise WiringError(f"{self.path.name}: no net {supply}")
        return {supply, "0"} | {self.nets[name] for name in self.tied}

    def parts(self, net):
        """Capacitance from one net to each net, in F."""
        if net not in self.nets.values():
            raise WiringError(f"{self.path.name}: no net {net}")
        parts = defaultdict(float)
        for first, second, capacitance in self.capacitors:
            ends = (self.nets[first], self.nets[second])
            if ends[0] == net:
                parts[ends[1]] += capacitance
            elif ends[1] == net:
                parts[ends[0]] += capacitance
        return dict(parts)

    def total(self):
        return sum(capacitance for _, _, capacitance in self.capacitors)


def logical_lines(text):
    """Lines with their continuations joined, numbered by their first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append([number, stripped])
    return lines


def spread(first, second):
    """How far apart two capacitances are, in percent of the smaller."""
    if min(first, second) <= 0:
        raise WiringError("no capacitance to ground on one of the pair")
    return 100 * (max(first, second) / min(first, second) - 1)


def report(netlist, nets, supply):
    ground = netlist.ground(supply)
    lines = [f"wiring capacitance in {netlist.path}, fF", f"all wiring: {netlist.total() * 1e15:.3f}"]
    to_ground = {}
    for net in nets:
        parts = netlist.parts(net)
        to_ground[net] = sum(capacitance for other, capacitance in parts.items() if other in ground)
        lines.append(f"{net}: {sum(parts.values()) * 1e15:.3f} in all, {to_ground[net] * 1e15:.3f} to ground")
        for other, capacitance in sorted(parts.items(), key=lambda item: (-item[1], item[0])):
            note = "  ground" if other in ground else ""
            lines.append(f"  {other:<20} {capacitance * 1e15:9.3f}{note}")
    missed = False
    if len(nets) >= 2:
        first, second = nets[:2]
        apart = spread(to_ground[first], to_ground[second])
        missed = apart > LIMIT_PCT
        lines.append(
            f"{first}/{second} to ground: {to_ground[first] / to_ground[second]:.4f}, {apart:.2f} % apart, "
            f"limit {LIMIT_PCT:g} %: {'MISS' if missed else 'holds'}"
        )
        alone = [netlist.parts(net).get(supply, 0.0) for net in (first, second)]
        if min(alone) > 0:
            lines.append(f"{first}/{second} to {supply} alone: {alone[0] / alone[1]:.4f}, not judged")
    return "\n".join(lines), missed


class Copy:
    """One extracted cell as it is placed in nq_lpf: its ports renamed to the
    filter's nets and its inner nets prefixed with the instance."""

    def __init__(self, instance, netlist, supply):
        cell, renamed = FILTER_COPIES[instance]
        if netlist.name != cell:
            raise WiringError(f"{netlist.path.name}: subcircuit {netlist.name} where {cell} is placed")
        for pin in (supply, *FILTER_PINS[cell]):
            if pin not in netlist.ports:
                raise WiringError(f"{netlist.path.name}: no port {pin}")
        self.instance = instance
        self.netlist = netlist
        self.renamed = renamed
        self.ground = {self.net(net) for net in netlist.ground(supply)}

    def net(self, name):
        if name == "0":
            return name
        if name in self.netlist.ports:
            return self.renamed.get(name, name)
        return f"{self.instance}/{name}"

    def pins(self, node):
        return [pin for pin in self.netlist.ports if self.net(pin) == node]

    def capacitors(self):
        nets = self.netlist.nets
        for first, second, capacitance in self.netlist.capacitors:
            yield self.net(nets[first]), self.net(nets[second]), capacitance


def filter_report(copies, supply):
    ground = set().union(*(copy.ground for copy in copies))
    sources = ", ".join(f"{copy.instance} {copy.netlist.path}" for copy in copies)
    lines = [f"wiring capacitance of the filter's outputs from {sources}, fF"]
    to_ground = {}
    alone = {}
    for node in FILTER_NODES:
        parts = defaultdict(float)
        for copy in copies:
            for first, second, capacitance in copy.capacitors():
                # A capacitor whose ends both land on the node carries no charge.
                if first == node and second != node:
                    parts[second] += capacitance
                elif second == node and first != node:
                    parts[first] += capacitance
        to_ground[node] = sum(capacitance for other, capacitance in parts.items() if other in ground)
        alone[node] = parts.get(supply, 0.0)
        lines.append(f"{node}: {sum(parts.values()) * 1e15:.3f} in all, {to_ground[node] * 1e15:.3f} to ground")
        for copy in copies:
            pin_ground = copy.netlist.ground(supply)
            for pin in copy.pins(node):
                share = sum(c for other, c in copy.netlist.parts(pin).items() if other in pin_ground)
                lines.append(f"  {copy.instance + ' ' + pin + ' to ground':<20} {share * 1e15:9.3f}")
        for other, capacitance in sorted(parts.items(), key=lambda item: (-item[1], item[0])):
            if other not in ground:
                lines.append(f"  {other:<20} {capacitance * 1e15:9.3f}")
    first, second = FILTER_NODES
    apart = spread(to_ground[first], to_ground[second])
    missed = apart > LIMIT_PCT
    lines.append(
        f"{first}/{second} to ground: {to_ground[first] / to_ground[second]:.4f}, {apart:.2f} % apart, "
        f"limit {LIMIT_PCT:g} %: {'MISS' if missed else 'holds'}"
    )
    if min(alone.values()) > 0:
        lines.append(f"{first}/{second} to {supply} alone: {alone[first] / alone[second]:.4f}, not judged")
    return "\n".join(lines), missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in a netlist that Magic extracted.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--supply", default="VSS", help="ground net, with every node tied to node 0")
    parser.add_argument(
        "--filter", action="store_true", help="sum the netlist of nq_gm into the output nodes of nq_lpf (G1 and G2)"
    )
    parser.add_argument("--cmfb", metavar="NETLIST", help="with --filter, add this netlist of nq_cmfb (CM)")
    args = parser.parse_args(argv)
    try:
        if args.filter:
            if args.nets:
                raise WiringError("--filter takes no nets, it judges the filter's OUTP and OUTN")
            gm = Netlist(args.netlist)
            copies = [Copy("G1", gm, args.supply), Copy("G2", gm, args.supply)]
            if args.cmfb:
                copies.append(Copy("CM", Netlist(args.cmfb), args.supply))
            text, missed = filter_report(copies, args.supply)
        elif args.cmfb:
            raise WiringError("--cmfb needs --filter")
        else:
            text, missed = report(Netlist(args.netlist), args.nets or ["OUTP", "OUTN"], args.supply)
    except WiringError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 3 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
