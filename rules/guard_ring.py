#!/usr/bin/env python3
# ==========================================================================
# guard_ring.py    SKY130 MOS guard-ring enclosure and net check
# ==========================================================================

import argparse
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# --------------------------------------------------------------------------
# SKY130 GDS layers
# --------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)

# Magic writes port labels as texts on the pin purpose, so both purposes count.
LABELS = {
    "li1":  ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
}

# Tap of the right kind within this distance of a device makes an open ring
# rather than a missing one.
SEARCH_REACH_UM = 5.0

OPEN_FAULT  = "no closed guard ring"
NET_FAULT   = "guard ring on wrong net"


class CheckError(Exception):
    pass


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    hole: db.Polygon
    area: int
    key: tuple


@dataclass
class Device:
    kind: str
    island: db.Polygon
    cells: set
    gate_point: db.Point


@dataclass
class Result:
    kind: str
    ring_kind: str
    devices: list = field(default_factory=list)
    net: str = "-"
    fault: str = ""


# --------------------------------------------------------------------------
# Geometry helpers
# --------------------------------------------------------------------------

def inner_point(polygon):
    part = polygon.decompose_trapezoids()[0]
    points = list(part.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def collect_rings(tap_region, kind):
    rings = []
    for index, polygon in enumerate(tap_region.merged().each()):
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            rings.append(Ring(kind, polygon, hole, hole.area(), (kind, index, hole_index)))
    return rings


def enclosing_rings(rings, island):
    island_box = island.bbox()
    found = []
    for ring in rings:
        hole_box = ring.hole.bbox()
        if hole_box + island_box != hole_box:
            continue
        if (db.Region(island) - db.Region(ring.hole)).is_empty():
            found.append(ring)
    return sorted(found, key=lambda ring: ring.area)


def label_names(net):
    if net is None:
        return set()
    return {name for name in net.name.split(",") if name}


def net_text(net):
    names = label_names(net)
    return ",".join(sorted(names)) if names else "unlabelled"


# --------------------------------------------------------------------------
# Layout loading
# --------------------------------------------------------------------------

def load_top(path, cell_name):
    if not path.exists():
        raise CheckError("file not found")
    if not path.is_file():
        raise CheckError("not a regular file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"unreadable layout ({reason})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"expected one top cell, found {len(tops)} ({names}); use --cell")
    return layout, tops[0]


# --------------------------------------------------------------------------
# Check of one layout
# --------------------------------------------------------------------------

class GuardRingCheck:

    def __init__(self, layout, top, ground):
        self.layout = layout
        self.top = top
        self.ground = ground
        self.dbu = layout.dbu

        # flat drawn layers
        self.nwell = self.flat(NWELL)
        self.diff  = self.flat(DIFF)
        self.tap   = self.flat(TAP)
        self.poly  = self.flat(POLY)
        self.nsdm  = self.flat(NSDM)
        self.psdm  = self.flat(PSDM)

        # derived layers
        self.gate = self.poly & self.diff
        # A poly resistor's body does not join its two heads
        self.poly_wire = self.poly - self.flat(POLY_RES)
        self.sd   = self.diff - self.poly
        self.ptap = (self.tap & self.psdm) - self.nwell
        self.ntap = self.tap & self.nsdm & self.nwell

        self.extract_nets()

    def flat(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def flat_texts(self, specs):
        texts = db.Texts()
        for spec in specs:
            index = self.layout.find_layer(*spec)
            if index is not None:
                texts += db.Texts(self.top.begin_shapes_rec(index))
        return texts

    # connectivity
    def extract_nets(self):
        l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        self.l2n = l2n

        layers = {
            "nwell": self.nwell, "ntap": self.ntap, "ptap": self.ptap,
            "sd": self.sd, "poly": self.poly_wire,
        }
        for name, spec in (("licon", LICON), ("li1", LI1), ("mcon", MCON),
                           ("met1", MET1), ("via", VIA), ("met2", MET2),
                           ("via2", VIA2), ("met3", MET3), ("via3", VIA3),
                           ("met4", MET4)):
            layers[name] = self.flat(spec)
        # A via 3 on a MIM's top plate does not reach the metal 3 below it
        layers["via3"] -= self.flat(CAPM)
        for name, region in layers.items():
            l2n.register(region, name)
            l2n.connect(region)

        stack = [("nwell", "ntap"),
                 ("ntap", "licon"), ("ptap", "licon"),
                 ("sd", "licon"), ("poly", "licon"),
                 ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
                 ("met1", "via"), ("via", "met2"), ("met2", "via2"),
                 ("via2", "met3"), ("met3", "via3"), ("via3", "met4")]
        for lower, upper in stack:
            l2n.connect(layers[lower], layers[upper])

        for metal, specs in LABELS.items():
            texts = self.flat_texts(specs)
            l2n.register(texts, metal + "_label")
            l2n.connect(layers[metal], texts)

        l2n.extract_netlist()
        self.net_layers = layers

    def probe(self, layer, point):
        return self.l2n.probe_net(self.net_layers[layer], point)

    # devices
    def device_cells(self, island):
        index = self.layout.find_layer(*DIFF)
        names = set()
        iterator = db.RecursiveShapeIterator(self.layout, self.top, index, island.bbox(), True)
        island_region = db.Region(island)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(iterator.trans())
                if not (island_region & db.Region(polygon)).is_empty():
                    names.add(iterator.cell().name)
            iterator.next()
        return names

    def devices(self):
        pmos_gates = self.gate.inside(self.nwell)
        nmos_gates = self.gate - pmos_gates
        found = []
        for island in self.diff.merged().each():
            island_region = db.Region(island)
            for kind, gates in (("NMOS", nmos_gates), ("PMOS", pmos_gates)):
                inside = gates.interacting(island_region)
                if inside.is_empty():
                    continue
                gate = next(iter(inside.each()))
                found.append(Device(kind, island, self.device_cells(island), inner_point(gate)))
        return found

    # ring net rules
    def net_fault(self, device, ring):
        if device.kind == "NMOS":
            ring_net = self.probe("ptap", inner_point(ring.polygon))
            names = label_names(ring_net)
            if not names:
                return ring_net, f"ring net has no label, expected {self.ground}"
            if names != {self.ground}:
                return ring_net, f"ring net {net_text(ring_net)}, expected {self.ground}"
            return ring_net, ""

        ring_net = self.probe("ntap", inner_point(ring.polygon))
        well_net = self.probe("nwell", device.gate_point)
        if ring_net is None or well_net is None or ring_net.cluster_id != well_net.cluster_id:
            return ring_net, (f"ring net {net_text(ring_net)}, device well net "
                              f"{net_text(well_net)}")
        if not label_names(ring_net):
            return ring_net, "ring and well net have no label"
        # Wells of two nets that touch would still share one ring net
        if len(label_names(ring_net)) > 1:
            return ring_net, f"ring and well net joins {net_text(ring_net)}"
        return ring_net, ""

    def judge(self, device, rings, taps):
        ring_kind = "p-tap" if device.kind == "NMOS" else "n-tap"
        enclosing = enclosing_rings(rings, device.island)

        if not enclosing:
            reach = int(round(SEARCH_REACH_UM / self.dbu))
            window = db.Region(device.island.bbox().enlarged(reach, reach))
            state = "missing" if taps.interacting(window).is_empty() else "open"
            return None, Result(device.kind, ring_kind, [device], "-", f"{OPEN_FAULT} ({state})")

        # Any enclosing ring on the right net passes the device, otherwise the
        # innermost ring is the one reported.
        outcomes = [(ring, *self.net_fault(device, ring)) for ring in enclosing]
        ring, net, fault = next((item for item in outcomes if not item[2]), outcomes[0])
        text = f"{NET_FAULT} ({fault})" if fault else ""
        return ring.key, Result(device.kind, ring_kind, [device], net_text(net), text)

    def run(self):
        devices = self.devices()
        if not devices:
            raise CheckError("no MOS found (no poly 66/20 over diff 65/20)")

        rings = {"NMOS": collect_rings(self.ptap, "p-tap"),
                 "PMOS": collect_rings(self.ntap, "n-tap")}
        taps = {"NMOS": self.ptap, "PMOS": self.ntap}

        groups = {}
        results = []
        for device in devices:
            key, result = self.judge(device, rings[device.kind], taps[device.kind])
            if key is None:
                results.append(result)
                continue
            key = (key, result.net, result.fault)
            if key in groups:
                groups[key].devices.append(device)
            else:
                groups[key] = result
                results.append(result)
        return results


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

def report_line(top_name, result, dbu):
    box = db.Box()
    cells = set()
    for device in result.devices:
        box += device.island.bbox()
        cells |= device.cells
    center = box.center()
    cell_text = top_name + "/" + ",".join(sorted(cells)) if cells else top_name
    count = f" x{len(result.devices)}" if len(result.devices) > 1 else ""
    status = f"FAIL {result.fault}" if result.fault else "ok"
    return (f"{cell_text}  {result.kind}{count}  "
            f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um  "
            f"ring {result.ring_kind}  net {result.net}  {status}")


def sort_key(result):
    box = result.devices[0].island.bbox()
    return (result.kind, box.center().x, box.center().y)


def check_file(path, ground, cell_name):
    layout, top = load_top(path, cell_name)
    check = GuardRingCheck(layout, top, ground)
    results = sorted(check.run(), key=sort_key)
    lines = [report_line(top.name, result, layout.dbu) for result in results]
    faults = sum(1 for result in results if result.fault)
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every SKY130 MOS sits in a closed guard ring on the right net.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--ground", default="VSS", help="net name for p-tap rings (default VSS)")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    args = parser.parse_args(argv)

    faults = 0
    unchecked = 0
    for path in args.files:
        try:
            lines, count = check_file(path, args.ground, args.cell)
        except CheckError as error:
            print(f"guard_ring: {path}: {error}", file=sys.stderr)
            unchecked += 1
            continue
        for line in lines:
            print(line)
        faults += count

    if unchecked:
        print(f"guard_ring: FAIL ({faults} faults, {unchecked} files not checked)")
        return 2
    if faults:
        print(f"guard_ring: FAIL ({faults} faults)")
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    # A crash would otherwise exit 1 and read as a rule failure.
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        print("guard_ring: FAIL (check crashed)")
        sys.exit(2)
