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

The resistance of a net is read from its R elements. The node named as
the net is its port, and every device pin on the net is a terminal. The
fingers of one schematic device share model, W, L and the nets of their
pins, source and drain taken either way round, and form a group. With the
port held at 0 V and 1 A shared equally among a group's terminals, the
group's figure is the mean of their voltages, in ohm. Dummies, whose pins
all lie on one net, are left out. Magic joins each terminal to the rest of
the net through resistors of its own (about 200 ohm for a finger with an
even count of contact cuts, README section 8.4), which the routing does not
change, so the figure is also given with every node other than the
terminals joined to the port. What remains lies in the terminals' own
resistors, and the difference lies in the routing. The terminal resistance
of each finger alone, the parallel of the resistors that touch its drain or
source node, is given for every MOS group.
"""
import argparse
import re
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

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

# A resistor's value may carry a SPICE scale
OHMS  = re.compile(r"(?P<number>\d+\.?\d*|\.\d+)(?P<exponent>e[+-]?\d+)?(?P<scale>meg|[tgkmunpf])?",
                   re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
MOS_PINS = ("d", "g", "s", "b")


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


def _one_subcircuit(path, start, add):
    """The one subcircuit of a flat netlist: start(name, ports) makes it and
    add(cell, number, words) takes each of its element lines."""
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
            cell = start(path, words[1], words[2:])
        elif keyword == ".ends":
            if cell is None:
                raise WiringError(f"{path}:{number}: .ends with no .subckt")
            cells.append(cell)
            cell = None
        elif cell is not None and not keyword.startswith("."):
            add(cell, number, words)

    if cell is not None:
        raise WiringError(f"{path}: .subckt {cell.cell} has no .ends")
    if not cells:
        raise WiringError(f"{path}: no .subckt")
    if len(cells) > 1:
        names = ", ".join(found.cell for found in cells)
        raise WiringError(f"{path}: {len(cells)} subcircuits ({names}), a flat extraction holds one")
    return cells[0]


def read_extraction(path):
    def add(cell, number, words):
        nodes = element_nodes(cell.path, number, words)
        cell.nodes.update(nodes)
        if words[0][0].lower() == "c":
            value = words[3]
            if not VALUE.fullmatch(value):
                raise WiringError(f"{cell.path}:{number}: capacitor {words[0]} has value "
                                  f"{value!r}, not a number of farads")
            cell.capacitors.append(Capacitor(words[0], nodes[0], nodes[1], float(value)))

    return _one_subcircuit(path, lambda path, name, ports: Extraction(path, name, set(ports), []),
                           add)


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


def summary(found, source, note, terminal_ohms=None):
    """TOML text of pair capacitances and of the resistance in the nulling
    branches, for the engine's loop model."""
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
    if terminal_ohms:
        lines += ["", "# Drain and source of one finger of M8 and of M13, and both heads of the",
                  "# series poly, in ohms", "[terminal_ohm]"]
        for name in NULLING:
            if name in terminal_ohms:
                key = f'"{name}"'
                lines.append(f"{key:<5} = {terminal_ohms[name]:.1f}")
    return "\n".join(lines) + "\n"


def table(rows):
    assumed = f"{ASSUMED_MIN_FF:g} to {ASSUMED_MAX_FF:g}"
    lines = [f"{'net':<8} {'C to ground (fF)':>17} {'total (fF)':>11}  {'assumed (fF)':<13} verdict"]
    for row in rows:
        lines.append(f"{row.net:<8} {row.ground_ff:>17.2f} {row.total_ff:>11.2f}  "
                     f"{assumed:<13} {row.verdict}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Resistance from the port to each device group
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple           # nodes in the order of the instance line
    w: str
    l: str


@dataclass(frozen=True)
class Network:
    path: Path
    cell: str
    resistors: list
    devices: list


@dataclass(frozen=True)
class GroupResistance:
    net: str
    model: str
    w: str
    l: str
    nets: str             # the group's pins, each by its net
    terminal: str         # pin on the net: s/d, g, b, or a number
    count: int
    mean_ohm: float
    max_ohm: float
    terminal_ohm: float   # mean, in the resistors that touch terminals


def _ohms(path, number, words):
    if len(words) != 4:
        raise WiringError(f"{path}:{number}: resistor {words[0]} needs two nodes and a value, "
                          f"found {' '.join(words[1:])!r}")
    match = OHMS.fullmatch(words[3])
    if not match:
        raise WiringError(f"{path}:{number}: resistor {words[0]} has value {words[3]!r}, "
                          f"not a number of ohms")
    ohms = float(match["number"] + (match["exponent"] or ""))
    ohms *= SCALE[match["scale"].lower()] if match["scale"] else 1.0
    if ohms <= 0:
        raise WiringError(f"{path}:{number}: resistor {words[0]} has no resistance")
    if words[1].lower() == words[2].lower():
        raise WiringError(f"{path}:{number}: resistor {words[0]} has both ends on "
                          f"node {words[1]}")
    return Resistor(words[0], words[1].lower(), words[2].lower(), ohms)


def _device(path, number, words):
    pins = element_nodes(path, number, words)
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    model = [word for word in words[1:] if "=" not in word][-1]
    if not pins:
        raise WiringError(f"{path}:{number}: instance {words[0]} has no pins")
    return Device(words[0], model, tuple(pin.lower() for pin in pins),
                  parameters.get("w", "-"), parameters.get("l", "-"))


def read_network(path):
    """Resistors and device instances of the one subcircuit of a netlist."""
    def add(cell, number, words):
        head = words[0][0].lower()
        if head == "r":
            cell.resistors.append(_ohms(cell.path, number, words))
        elif head == "x":
            cell.devices.append(_device(cell.path, number, words))

    return _one_subcircuit(path, lambda path, name, ports: Network(path, name, [], []), add)


def _groups(network, own):
    """Terminal nodes on the net for each group of fingers, dummies left out."""
    groups = {}
    for device in network.devices:
        nets = [net_of(pin) for pin in device.pins]
        if own not in nets or len(set(nets)) == 1:
            continue
        if len(device.pins) == len(MOS_PINS) and "fet" in device.model.lower():
            drain, gate, source, body = (net.upper() for net in nets)
            channel = "/".join(sorted((drain, source)))
            described = f"{channel} {gate} {body}"
            names = ("s/d", "g", "s/d", "b")
        else:
            described = " ".join(net.upper() for net in nets)
            names = tuple(str(index) for index in range(1, len(nets) + 1))
        for pin, net, terminal in zip(device.pins, nets, names):
            if net == own:
                key = (device.model, device.w, device.l, described, terminal)
                groups.setdefault(key, []).append((device.name, pin))
    return groups


def _resistors(network, net, own):
    """The net's resistors. One that joins it to another net raises WiringError."""
    found = []
    for resistor in network.resistors:
        ends = (net_of(resistor.first), net_of(resistor.second))
        if own not in ends:
            continue
        if ends[0] != ends[1]:
            raise WiringError(f"{network.path}: resistor {resistor.name} joins {resistor.first} "
                              f"to {resistor.second}, another net")
        found.append(resistor)
    return found


def _voltages(resistors, own, groups, root):
    """Mean and greatest voltage at each group's terminals, with the port
    at 0 V and 1 A shared among them, for nodes merged by root."""
    neighbours = {}
    for resistor in resistors:
        first, second = root(resistor.first), root(resistor.second)
        if first != second:
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)

    port = root(own)
    reached = {port}
    queue = deque([port])
    while queue:
        for other in neighbours.get(queue.popleft(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    index = {node: number for number, node in enumerate(sorted(reached - {port}))}

    rows, columns, values = [], [], []
    for resistor in resistors:
        ends = [root(resistor.first), root(resistor.second)]
        if ends[0] == ends[1] or ends[0] not in reached:
            continue
        conductance = 1.0 / resistor.ohms
        ends = [index.get(node) for node in ends]
        for end in ends:
            if end is not None:
                rows.append(end)
                columns.append(end)
                values.append(conductance)
        if None not in ends:
            rows += ends
            columns += ends[::-1]
            values += [-conductance, -conductance]
    size = len(index)
    solver = splu(coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()) \
        if size else None

    found = {}
    for key, members in groups.items():
        nodes = [root(pin) for _, pin in members]
        for (name, pin), node in zip(members, nodes):
            if node != port and node not in index:
                raise WiringError(f"pin {pin} of {name} is not joined to the port by resistors")
        injected = np.zeros(size)
        for node in nodes:
            if node != port:
                injected[index[node]] += 1.0 / len(nodes)
        solved = solver.solve(injected) if solver is not None else injected
        at_terminals = [solved[index[node]] if node != port else 0.0 for node in nodes]
        found[key] = (float(np.mean(at_terminals)), float(max(at_terminals)))
    return found


def _order(key):
    def number(text):
        return float(text) if VALUE.fullmatch(text) else float("inf")
    model, w, l, described, terminal = key
    return model, number(w), number(l), described, terminal


def resistance(path, nets):
    """Resistance in ohm from each net's port node to each device group on
    it, in the order of nets and of the groups' models, sizes and pins. A
    net with no node or no port node, a net on no device, or a terminal
    that no resistor path joins to the port raises WiringError."""
    network = read_network(path)
    nodes = {node for resistor in network.resistors for node in (resistor.first, resistor.second)}
    nodes |= {pin for device in network.devices for pin in device.pins}
    present = {net_of(node) for node in nodes}
    missing = [net for net in nets if net.lower() not in present]
    if missing:
        raise WiringError(f"{network.path}: no net {', '.join(missing)} in {network.cell}")

    rows = []
    for net in nets:
        own = net.lower()
        where = f"{network.path}: net {net} of {network.cell}"
        if own not in nodes:
            raise WiringError(f"{where} has no port node {net}")
        groups = _groups(network, own)
        if not groups:
            raise WiringError(f"{where} reaches no device")
        resistors = _resistors(network, net, own)
        terminals = {pin for device in network.devices for pin in device.pins
                     if net_of(pin) == own}
        try:
            full = _voltages(resistors, own, groups, lambda node: node)
            own_part = _voltages(resistors, own, groups,
                                 lambda node: node if node in terminals else own)
        except WiringError as error:
            raise WiringError(f"{where}: {error}") from None
        for key in sorted(groups, key=_order):
            model, w, l, described, terminal = key
            rows.append(GroupResistance(net, model, w, l, described, terminal,
                                        len(groups[key]), *full[key], own_part[key][0]))
    return rows


def resistance_table(rows):
    heading = "pins (s/d g b)"
    models = max(len(row.model) for row in rows)
    pins = max([len(heading)] + [len(row.nets) for row in rows])
    lines = [f"{'net':<8} {'model':<{models}} {'W':>6} {'L':>6}  {heading:<{pins}}  "
             f"{'terminal':<8} {'count':>5} {'mean (ohm)':>10} {'max (ohm)':>10} "
             f"{'in terminals':>12}"]
    for row in rows:
        lines.append(f"{row.net:<8} {row.model:<{models}} {row.w:>6} {row.l:>6}  "
                     f"{row.nets:<{pins}}  {row.terminal:<8} {row.count:>5} "
                     f"{row.mean_ohm:>10.2f} {row.max_ohm:>10.2f} {row.terminal_ohm:>12.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Resistance in the nulling branches
# ----------------------------------------------------------------------
# Magic ties each device terminal to its net through resistors of its own,
# which lie in series with the channel of M8 and M13 and so add to Rz
NULLING = ("M8", "M13", "RP")


def _terminal_ohms(network):
    """Resistance from a node to the rest of its net: the resistors that touch
    it, in parallel (zero for a node that no resistor touches)."""
    conductance = {}
    for resistor in network.resistors:
        for node in (resistor.first, resistor.second):
            conductance[node] = conductance.get(node, 0.0) + 1 / resistor.ohms
    return lambda node: 1 / conductance[node] if node in conductance else 0.0


def _nulling_place(device):
    """M8, M13 or RP for a finger or poly of the nulling network, else None."""
    model = device.model.lower()
    nets = [net_of(pin) for pin in device.pins]
    if "res_high_po" in model:
        return "RP" if {nets[0], nets[1]} == {"vz", "vp"} else None
    if "fet" not in model or len(nets) != 4:
        return None
    channel = {nets[0], nets[2]}
    if "va" not in channel or len(channel) != 2:
        return None
    other = (channel - {"va"}).pop()
    if "pfet" in model and other == "vz":
        return "M8"
    if "nfet" in model and other in ("vz", "vp"):
        return "M13"
    return None


def nulling_terminals(path):
    """Resistance of the drain and source of one finger of M8 and of M13 (the
    mean over their fingers) and of both heads of the series poly, in ohms.
    M8 is a PMOS between VA and VZ, M13 an NMOS between VA and VZ or VP, and
    the poly joins VZ and VP; an extraction without M8 or M13 is refused."""
    network = read_network(path)
    ohms = _terminal_ohms(network)
    found = {name: [] for name in NULLING}
    for device in network.devices:
        place = _nulling_place(device)
        if place is None:
            continue
        ends = (device.pins[0], device.pins[1]) if place == "RP" else (device.pins[0],
                                                                       device.pins[2])
        found[place].append(sum(ohms(end) for end in ends))
    missing = [name for name in ("M8", "M13") if not found[name]]
    if missing:
        raise WiringError(f"{network.path}: no finger of {' or '.join(missing)} between VA and "
                          f"VZ or VP in {network.cell}")
    result = {name: sum(values) / len(values) for name, values in found.items()
              if values and name != "RP"}
    if found["RP"]:
        result["RP"] = sum(found["RP"])
    return result


# ----------------------------------------------------------------------
# Terminal resistance of each finger
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class TerminalResistance:
    model: str
    w: str
    l: str
    nets: str             # the group's pins, each by its net
    net: str              # net of the channel terminals counted here
    count: int            # terminals
    least_ohm: float
    greatest_ohm: float


def terminals(path):
    """Parallel of the resistors that touch each source or drain node of the
    MOS fingers, least and greatest over each group's terminals on one net.
    Groups are formed as for resistance(), so Magic's order of source and
    drain does not matter. Dummies are left out, and a pin that no resistor
    touches reads 0."""
    network = read_network(path)
    ohms = _terminal_ohms(network)
    found = {}
    for device in network.devices:
        nets = [net_of(pin) for pin in device.pins]
        if len(device.pins) != len(MOS_PINS) or "fet" not in device.model.lower():
            continue
        if len(set(nets)) == 1:
            continue
        drain, gate, source, body = (net.upper() for net in nets)
        described = f"{'/'.join(sorted((drain, source)))} {gate} {body}"
        for pin, net in ((device.pins[0], drain), (device.pins[2], source)):
            found.setdefault((device.model, device.w, device.l, described, net),
                             []).append(ohms(pin))

    return [TerminalResistance(*key, len(values), min(values), max(values))
            for key, values in sorted(found.items(), key=lambda item: _order(item[0]))]


def terminal_table(rows):
    heading = "pins (s/d g b)"
    models = max(len(row.model) for row in rows)
    pins = max([len(heading)] + [len(row.nets) for row in rows])
    nets = max([len("net")] + [len(row.net) for row in rows])
    lines = [f"{'model':<{models}} {'W':>6} {'L':>6}  {heading:<{pins}}  {'net':<{nets}} "
             f"{'count':>5} {'least (ohm)':>11} {'greatest (ohm)':>14}"]
    for row in rows:
        lines.append(f"{row.model:<{models}} {row.w:>6} {row.l:>6}  {row.nets:<{pins}}  "
                     f"{row.net:<{nets}} {row.count:>5} {row.least_ohm:>11.1f} "
                     f"{row.greatest_ohm:>14.1f}")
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
    parser.add_argument("--resistance", nargs="+", metavar="NET",
                        help="also print the resistance from each net's port to its devices")
    parser.add_argument("--terminals", action="store_true",
                        help="also print the terminal resistance of each MOS finger")
    options = parser.parse_args(argv)

    try:
        rows = wiring(options.file, options.nets)
        found = pairs(options.file) if options.summary else None
        nulling = nulling_terminals(options.file) if options.summary else None
        groups = resistance(options.file, options.resistance) if options.resistance else None
        fingers = terminals(options.file) if options.terminals else None
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(f"wiring: {options.file}")
    print(table(rows))
    if groups is not None:
        print()
        print(resistance_table(groups))
    if fingers:
        print()
        print(terminal_table(fingers))
    if found is not None:
        Path(options.summary).write_text(summary(found, options.file, options.note, nulling))
        print(f"wiring: {options.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
