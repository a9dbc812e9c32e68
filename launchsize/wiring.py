# ----------------------------------------------------------------------
# wiring.py    extracted wiring capacitance beside the engine's assumption
# ----------------------------------------------------------------------
"""Wiring capacitance of named nets in a netlist that Magic extracted.

Resistance splits a net into nodes (VA, VA__label0xn0, VA__label0xt3), and
the net of a node is its name up to the first "__". Names are compared
without regard to case, as in SPICE. Two sums are taken over the C elements
of the netlist's one subcircuit:

- C to ground: every C from a node of the net to a node of VSS, VDD, 0 or a
  substrate net (one whose name contains "substrate"). Both supplies are AC
  ground for the poles.
- Total C: every C from a node of the net to a node of any other net, so
  coupling to signal nets is included.

A C between two nodes of the same net is in neither sum.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Wiring capacitance that the sizing engine assumes on VA, VZ and OUT
ASSUMED_MIN_FF = 20.0
ASSUMED_MAX_FF = 40.0

NETS     = ("VA", "VZ", "OUT")
LOOP     = ("X", "TAIL", "VA", "VZ", "OUT", "INN")   # nodes of the engine's loop model
GROUND   = "ground"
GROUNDS  = {"vss", "vdd", "0"}
FARAD_FF = 1e15

# Plain decimal farads, as Magic writes them. float() alone would also take
# nan and inf.
VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Extraction:
    path: Path
    cell: str
    nodes: set
    capacitors: list


@dataclass(frozen=True)
class NetWiring:
    net: str
    ground_ff: float
    total_ff: float

    @property
    def verdict(self):
        if self.ground_ff > 2 * ASSUMED_MAX_FF:
            return "more than twice"
        if self.ground_ff < ASSUMED_MIN_FF / 2:
            return "under half"
        return "within"


def net_of(node):
    return node.split("__", 1)[0].lower()


def is_ground(net):
    return net in GROUNDS or "substrate" in net


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------
def logical_lines(path, text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation with no line before it")
            start, before = lines[-1]
            lines[-1] = (start, f"{before} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def element_nodes(path, number, words):
    head = words[0][0].lower()
    if head == "c":
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} needs two nodes and a "
                              f"value, found {' '.join(words[1:])!r}")
        return words[1:3]
    if head == "r":
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: resistor {words[0]} needs two nodes and a value")
        return words[1:3]
    if head == "x":
        # Nodes run up to the subcircuit name, before the first parameter
        pins = [word for word in words[1:] if "=" not in word]
        return pins[:-1]
    return []


def read_extraction(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: {error}") from None

    cells = []
    cell = None
    for number, line in logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if cell is not None:
                raise WiringError(f"{path}:{number}: .subckt inside {cell.cell}")
            if len(words) < 2:
                raise WiringError(f"{path}:{number}: .subckt without a name")
            cell = Extraction(path, words[1], set(words[2:]), [])
            continue
        if keyword == ".ends":
            if cell is None:
                raise WiringError(f"{path}:{number}: .ends with no .subckt")
            cells.append(cell)
            cell = None
            continue
        if cell is None or keyword.startswith("."):
            continue

        nodes = element_nodes(path, number, words)
        cell.nodes.update(nodes)
        if keyword.startswith("c"):
            value = words[3]
            if not VALUE.fullmatch(value):
                raise WiringError(f"{path}:{number}: capacitor {words[0]} has value "
                                  f"{value!r}, not a number of farads")
            cell.capacitors.append(Capacitor(words[0], nodes[0], nodes[1], float(value)))

    if cell is not None:
        raise WiringError(f"{path}: .subckt {cell.cell} has no .ends")
    if not cells:
        raise WiringError(f"{path}: no .subckt")
    if len(cells) > 1:
        names = ", ".join(found.cell for found in cells)
        raise WiringError(f"{path}: {len(cells)} subcircuits ({names}), a flat extraction holds one")
    return cells[0]


# ----------------------------------------------------------------------
# Sums for each net
# ----------------------------------------------------------------------
def _require(extraction, nets):
    present = {net_of(node) for node in extraction.nodes}
    missing = [net for net in nets if net.lower() not in present]
    if missing:
        raise WiringError(f"{extraction.path}: no net {', '.join(missing)} in {extraction.cell}")


def wiring(path, nets=NETS):
    """C to ground and total C, in fF, of each of the nets in an extracted
    netlist, in the order asked. A net with no node in the file, or with no
    capacitor to another net, raises WiringError."""
    extraction = read_extraction(path)
    _require(extraction, nets)

    rows = []
    for net in nets:
        own = net.lower()
        ground = total = 0.0
        coupled = False
        for capacitor in extraction.capacitors:
            ends = (net_of(capacitor.first), net_of(capacitor.second))
            if own not in ends or ends[0] == ends[1]:
                continue
            other = ends[1] if ends[0] == own else ends[0]
            coupled = True
            total += capacitor.farads
            if is_ground(other):
                ground += capacitor.farads
        if not coupled:
            raise WiringError(f"{extraction.path}: net {net} of {extraction.cell} has no "
                              f"capacitor to another net")
        rows.append(NetWiring(net, ground * FARAD_FF, total * FARAD_FF))
    return rows


def pairs(path, nets=LOOP):
    """C in fF between each two of the nets, and from each to ground.

    Keys are pairs of names as asked, in the order of nets, with GROUND
    last. Every net that is not asked counts as ground, as in the engine's
    loop model, where the bias nodes, INP and the supplies are AC ground.
    """
    extraction = read_extraction(path)
    _require(extraction, nets)

    order = {net.lower(): index for index, net in enumerate(nets)}
    names = {net.lower(): net for net in nets}
    found = {}
    for capacitor in extraction.capacitors:
        ends = [net if net in order else GROUND
                for net in (net_of(capacitor.first), net_of(capacitor.second))]
        if ends[0] == ends[1]:
            continue
        ends.sort(key=lambda net: order.get(net, len(order)))
        key = tuple(names.get(net, GROUND) for net in ends)
        found[key] = found.get(key, 0.0) + capacitor.farads * FARAD_FF
    return found


def summary(found, source, note):
    """TOML text of pair capacitances, for the engine's loop model."""
    lines = [
        "# ----------------------------------------------------------------------",
        "# wiring.toml    extracted wiring capacitance of the loop's nodes",
        "# ----------------------------------------------------------------------",
        f"# Generated by python -m launchsize.wiring --summary from {source}",
        f"# ({note}). Do not edit.",
        "",
        "[capacitance_ff]",
    ]
    width = max(len(f'"{a} {b}"') for a, b in found)
    rank = {net: index for index, net in enumerate(LOOP + (GROUND,))}
    for (first, second), value in sorted(found.items(),
                                         key=lambda item: (rank.get(item[0][0], 99),
                                                           rank.get(item[0][1], 99))):
        key = f'"{first} {second}"'
        lines.append(f"{key:<{width}} = {value:.2f}")
    return "\n".join(lines) + "\n"


def table(rows):
    assumed = f"{ASSUMED_MIN_FF:g} to {ASSUMED_MAX_FF:g}"
    lines = [f"{'net':<8} {'C to ground (fF)':>17} {'total (fF)':>11}  {'assumed (fF)':<13} verdict"]
    for row in rows:
        lines.append(f"{row.net:<8} {row.ground_ff:>17.2f} {row.total_ff:>11.2f}  "
                     f"{assumed:<13} {row.verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchsize.wiring",
                                     description="wiring capacitance of nets in an extracted netlist")
    parser.add_argument("file", help="netlist extracted by Magic (signoff extract)")
    parser.add_argument("--nets", nargs="+", default=list(NETS), metavar="NET")
    parser.add_argument("--summary", metavar="TOML",
                        help="also write the pair capacitances of the loop's nodes here")
    parser.add_argument("--note", default="layout as built",
                        help="where the layout came from, for the summary's header")
    options = parser.parse_args(argv)

    try:
        rows = wiring(options.file, options.nets)
        found = pairs(options.file) if options.summary else None
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(f"wiring: {options.file}")
    print(table(rows))
    if found is not None:
        Path(options.summary).write_text(summary(found, options.file, options.note))
        print(f"wiring: {options.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
