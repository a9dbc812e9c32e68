# ----------------------------------------------------------------------
# top.py    the whole amplifier from its cells
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

from .capacitor import ROW_UNITS, draw_miller_cap
from .cells import bias_mirror, input_pair, load_mirror, output_stage
from .magic import Drawn, Script, internal, snap
from .matched import BUS_WIDTH, draw_cell
from .nulling import draw_nulling

CELL  = "miller_opamp"
TITLE = "two-stage Miller amplifier with a triode nulling device"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]

MARGIN       = 1.0       # outline of a cell beyond its rings
CELL_GAP     = 2.0       # between cells side by side
ROW_GAP      = 1.0       # from a row to the nearest track of a channel
TRACK_PITCH  = 0.9
TRACK_WIDTH  = BUS_WIDTH
RAIL_WIDTH   = 2.0
STUB_WIDTH   = 0.5
STUB_PITCH   = 1.0
SPINE_PITCH  = 1.2
VIA2_SIZE    = 0.28
VIA1_SIZE    = 0.26
VIA3_SIZE    = 0.32
OUT_STUBS    = 4         # metal 3 stubs from the OUT track into Cc's bottom plates

# Channels from the bottom rail to the top rail, each a list of tracks
# from the bottom up
CHANNELS = [
    ["VSS"],
    ["X", "VA", "TAIL", "OUT", "IBIAS", "VSS", "VDD", "INN", "INP"],
    ["VA", "VB", "VC", "VSS"],
    ["OUT", "VDD"],
    ["OUT", "VDD"],
]
RAILS = {(0, "VSS"), (4, "VDD")}
SPINE = ["OUT", "VDD", "VSS"]


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
@dataclass
class Placed:
    """A cell in the amplifier, flipped about its x axis where asked."""
    name: str
    outline: tuple        # x0, y0, x1, y1 in the cell's own um
    flip: bool = False
    x: float = 0.0
    y: float = 0.0

    def point(self, x, y):
        return (snap(self.x + x), snap(self.y - y if self.flip else self.y + y))

    def world(self):
        x0, y0, x1, y1 = self.outline
        if self.flip:
            y0, y1 = -y1, -y0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def put(self, left, bottom):
        x0, y0, _, y1 = self.outline
        self.x = snap(left - x0)
        self.y = snap(bottom + y1 if self.flip else bottom - y0)


def _array_outline(array):
    x0, y0, x1, y1 = array.ring
    return (x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN)


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
@dataclass
class Router:
    script: Script
    tracks: dict = field(default_factory=dict)       # (channel, net) -> y
    reach: dict = field(default_factory=dict)        # (channel, net) -> [x]
    verticals: list = field(default_factory=list)    # x, y0, y1 of metal 3
    keepouts: list = field(default_factory=list)

    def free(self, x, y0, y1):
        low, high = sorted((y0, y1))
        for other_x, other_low, other_high in self.verticals + self.keepouts:
            if abs(other_x - x) < STUB_PITCH and low < other_high + 0.5 \
                    and other_low - 0.5 < high:
                return False
        return True

    def pick(self, candidates, y0, y1):
        """First free x of the candidates, in their order."""
        for x in candidates:
            if self.free(x, y0, y1):
                return x
        raise ValueError(f"no room for a metal 3 stub among {len(candidates)} places "
                         f"from x = {candidates[0]:g} um")

    def stub(self, net, channel, x, y):
        """Metal 3 from a bus at (x, y) to the net's track in a channel."""
        track = self.tracks[(channel, net)]
        self.vertical(x, y, track)
        self.script.via("via2", x, y, VIA2_SIZE)
        self.script.via("via2", x, track, VIA2_SIZE)
        self.reach.setdefault((channel, net), []).append(x)

    def join(self, net, x, channels):
        """Metal 3 at x across the net's tracks in the channels, with a via on each."""
        levels = [self.tracks[(channel, net)] for channel in channels]
        self.vertical(x, min(levels), max(levels))
        for channel, y in zip(channels, levels):
            self.script.via("via2", x, y, VIA2_SIZE)
            self.reach.setdefault((channel, net), []).append(x)

    def vertical(self, x, y0, y1):
        low, high = sorted((y0, y1))
        self.script.paint("metal3", x - STUB_WIDTH / 2, low - 0.2, x + STUB_WIDTH / 2,
                          high + 0.2)
        self.verticals.append((x, low, high))

    def ring_stub(self, net, channel, x, ring_y, towards):
        """Via 1 onto a ring's first metal, then metal 3 to the track."""
        self.script.via("via1", x, ring_y, VIA1_SIZE)
        landing = snap(ring_y + towards * 0.6)
        self.script.paint("metal2", x - 0.2, min(ring_y, landing) - 0.2,
                          x + 0.2, max(ring_y, landing) + 0.2)
        self.stub(net, channel, x, landing)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def miller_opamp(record):
    devices = record.devices
    script = Script(CELL)
    script.emit("drc off")
    script.emit("snap internal")

    # Groups as their own cells
    pair, mirror = input_pair(devices), load_mirror(devices)
    bias, stage = bias_mirror(devices), output_stage(devices)
    for array in (pair, mirror, bias, stage):
        draw_cell(script, array)
    _, null = draw_nulling(script, record)
    _, _, _, cap = draw_miller_cap(script, record.capacitor, ROW_UNITS)

    null_outline = (min(ring[0] for ring in null["rings"].values()) - MARGIN,
                    min(y for y, _, _ in null["trunks"].values()) - BUS_WIDTH / 2 - 0.6,
                    max(ring[2] for ring in null["rings"].values()) + MARGIN,
                    max(ring[3] for ring in null["rings"].values()) + MARGIN)
    placed = {
        "input_pair":   Placed("input_pair", _array_outline(pair)),
        "load_mirror":  Placed("load_mirror", _array_outline(mirror), flip=True),
        "bias_mirror":  Placed("bias_mirror", _array_outline(bias)),
        "output_stage": Placed("output_stage", _array_outline(stage), flip=True),
        "nulling":      Placed("nulling", null_outline),
        "miller_cap":   Placed("miller_cap", cap["outline"], flip=True),
    }

    # Rows and channels from the bottom up
    tracks = {}
    cursor = 0.0

    def channel(index):
        nonlocal cursor
        for net in CHANNELS[index]:
            if (index, net) in RAILS:
                tracks[(index, net)] = snap(cursor + RAIL_WIDTH / 2)
                cursor += RAIL_WIDTH + TRACK_PITCH - TRACK_WIDTH
            else:
                tracks[(index, net)] = snap(cursor + TRACK_WIDTH / 2)
                cursor += TRACK_PITCH
        cursor += ROW_GAP

    def height(name):
        x0, y0, x1, y1 = placed[name].outline
        return y1 - y0

    channel(0)
    # Input pair and load mirror share their top edge
    top = cursor + max(height("input_pair"), height("load_mirror"))
    placed["input_pair"].put(0.0, top - height("input_pair"))
    pair_right = placed["input_pair"].world()[2]
    placed["load_mirror"].put(pair_right + CELL_GAP, top - height("load_mirror"))
    cursor = top + ROW_GAP
    channel(1)
    placed["bias_mirror"].put(0.0, cursor)
    cursor += height("bias_mirror") + ROW_GAP
    channel(2)
    placed["output_stage"].put(0.0, cursor)
    stage_right = placed["output_stage"].world()[2]
    placed["nulling"].put(stage_right + CELL_GAP, cursor)
    cursor += max(height("output_stage"), height("nulling")) + ROW_GAP
    channel(3)
    cap_bottom = cursor
    cursor += height("miller_cap") + ROW_GAP
    channel(4)

    router = Router(script, tracks)

    # Keep clear of the nulling cell's own stubs
    cell = placed["nulling"]
    _, null_y0, _, null_y1 = cell.world()
    for x in null["stubs"]:
        router.keepouts.append((cell.point(x, 0)[0], null_y0, null_y1))

    script.comment(f"Cell {CELL}")
    script.emit(f"load {CELL} -force")
    script.emit("snap internal")

    # VZ rises from its trunk in the nulling cell straight to the plate
    vz_y, vz_left, vz_right = null["trunks"]["VZ"]
    vz_x = router.pick(_along(cell.point(vz_left + 0.5, 0)[0],
                              cell.point(vz_right - 0.5, 0)[0], prefer="right"),
                       null_y0, cap_bottom + 5.0)
    cap_cell = placed["miller_cap"]
    cap_width = cap["outline"][2] - cap["outline"][0]
    cap_cell.put(vz_x + 2.0 - cap_width, cap_bottom)

    for name, cell in placed.items():
        orientation = "v" if cell.flip else "0"
        script.emit(f"getcell {name} {orientation} child 0 0 parent "
                    f"{internal(cell.x)} {internal(cell.y)}")
        script.emit(f"identify {name}")

    script.comment("Zero node to Cc")
    _, vz_trunk = placed["nulling"].point(0, vz_y)
    _, bus_y0, _, bus_y1 = cap["VZ"]
    _, plate = cap_cell.point(0, (bus_y0 + bus_y1) / 2)
    router.vertical(vz_x, vz_trunk, plate)
    script.via("via2", vz_x, vz_trunk, VIA2_SIZE)
    script.via("via3", vz_x, plate, VIA3_SIZE)

    _route_cells(router, placed, pair, mirror, bias, stage, null, cap)
    _route_channels(router, placed)

    script.emit("select top cell")
    script.emit(f"save {CELL}")
    script.comment("Write")
    script.emit(f"gds write {CELL}")
    script.emit("quit -noprompt")
    return Drawn(CELL, TITLE, PORTS, script, [])


def _between_fingers(cell, array, prefer="left"):
    # Midway between two fingers no via 1 of a strip or a gate lies below
    xs = sorted({finger["x"] for finger in array.placed})
    places = [cell.point(snap((left + right) / 2), 0)[0] for left, right in zip(xs, xs[1:])]
    return places if prefer == "left" else places[::-1]


def _along(left, right, prefer="left"):
    places = []
    x = snap(left)
    while x <= right:
        places.append(x)
        x = snap(x + 0.5)
    return places if prefer == "left" else places[::-1]


def _route_cells(router, placed, pair, mirror, bias, stage, null, cap):
    script = router.script

    def tap(cell_name, array, bus, channel, level, prefer="left", net=None):
        net = net or bus
        cell = placed[cell_name]
        _, world_y = cell.point(0, level)
        track = router.tracks[(channel, net)]
        x = router.pick(_between_fingers(cell, array, prefer), world_y, track)
        router.stub(net, channel, x, world_y)

    script.comment("Input pair")
    tap("input_pair", pair, "INP", 1, level=max(pair.levels["INP"]))
    tap("input_pair", pair, "INN", 1, level=max(pair.levels["INN"]))
    tap("input_pair", pair, "D1", 1, level=max(pair.levels["D1"]), prefer="right", net="X")
    tap("input_pair", pair, "D2", 1, level=max(pair.levels["D2"]), prefer="right", net="VA")
    tap("input_pair", pair, "TAIL", 1, level=max(pair.levels["TAIL"]))

    # Ring of the input pair straight down to the VSS rail
    cell = placed["input_pair"]
    x0, y0, x1, _ = pair.ring
    rail = router.tracks[(0, "VSS")]
    for x in (x0 + 2.0, (x0 + x1) / 2, x1 - 2.0):
        px, py = cell.point(snap(x), y0)
        script.via("via1", px, py, VIA1_SIZE)
        script.paint("metal2", px - 0.5, rail, px + 0.5, py + 0.2)

    script.comment("Load mirror")
    tap("load_mirror", mirror, "D1", 1, level=min(mirror.levels["D1"]), net="X")
    tap("load_mirror", mirror, "D2", 1, level=min(mirror.levels["D2"]), net="VA")
    tap("load_mirror", mirror, "VDD", 1, level=min(mirror.levels["VDD"]), prefer="right")

    script.comment("Bias mirror")
    tap("bias_mirror", bias, "TAIL", 1, level=min(bias.levels["TAIL"]))
    tap("bias_mirror", bias, "OUT", 1, level=min(bias.levels["OUT"]))
    tap("bias_mirror", bias, "IBIAS", 1, level=min(bias.levels["IBIAS"]))
    tap("bias_mirror", bias, "VSS", 1, level=min(bias.levels["VSS"]))
    tap("bias_mirror", bias, "VC", 2, level=min(bias.levels["VC"]), prefer="right")

    # VA rises from the first channel to the second across the bias row
    x = router.pick(_between_fingers(placed["bias_mirror"], bias),
                    router.tracks[(1, "VA")], router.tracks[(2, "VA")])
    router.join("VA", x, (1, 2))

    script.comment("Output stage")
    tap("output_stage", stage, "VA", 2, level=min(stage.levels["VA"]))
    tap("output_stage", stage, "VB", 2, level=max(stage.levels["VB"]), prefer="right")
    tap("output_stage", stage, "OUT", 3, level=min(stage.levels["OUT"]))
    tap("output_stage", stage, "VDD", 3, level=min(stage.levels["VDD"]), prefer="right")

    script.comment("Nulling network")
    cell = placed["nulling"]
    for net in ("VA", "VC"):
        y, left, right = null["trunks"][net]
        _, world_y = cell.point(0, y)
        x = router.pick(_along(cell.point(left + 0.5, 0)[0], cell.point(right - 0.5, 0)[0]),
                        world_y, router.tracks[(2, net)])
        router.stub(net, 2, x, world_y)
    rings = null["rings"]
    for group, net in (("M10", "VB"), ("M13", "VSS")):
        x0, y0, x1, _ = rings[group]
        _, ring_y = cell.point(0, y0)
        x = router.pick(_along(cell.point(x0 + 1.0, 0)[0], cell.point(x1 - 1.0, 0)[0]),
                        router.tracks[(2, net)], ring_y)
        router.ring_stub(net, 2, x, ring_y, towards=-1)
    y, left, right = null["vdd"]
    _, world_y = cell.point(0, y)
    x = router.pick(_along(cell.point(left + 0.5, 0)[0], cell.point(right - 0.5, 0)[0]),
                    world_y, router.tracks[(3, "VDD")])
    router.stub("VDD", 3, x, world_y)

    script.comment("Miller capacitor")
    cap_cell = placed["miller_cap"]
    x0, y0, x1, y1 = cap["OUT"]
    _, out_y = cap_cell.point(0, (y0 + y1) / 2)
    track = router.tracks[(4, "OUT")]
    left, _ = cap_cell.point(x0, 0)
    for k in range(OUT_STUBS):
        x = snap(left + 1.0 + k * 1.0)
        router.vertical(x, track, out_y)
        script.via("via2", x, track, VIA2_SIZE)
    router.reach.setdefault((4, "OUT"), []).append(snap(left + OUT_STUBS))


def _route_channels(router, placed):
    script = router.script
    left_edge = min(cell.world()[0] for cell in placed.values())
    right_edge = max(cell.world()[2] for cell in placed.values())
    spine_x = {net: snap(left_edge - 1.0 - k * SPINE_PITCH) for k, net in enumerate(SPINE)}

    script.comment("Spine")
    for net, x in spine_x.items():
        router.join(net, x, [channel for channel, name in router.tracks if name == net])

    script.comment("Tracks")
    outer = min(spine_x.values()) - 1.0
    for (channel, net), y in router.tracks.items():
        xs = router.reach.get((channel, net), [])
        if (channel, net) in RAILS:
            script.paint("metal2", outer, y - RAIL_WIDTH / 2, right_edge,
                         y + RAIL_WIDTH / 2)
            continue
        if not xs:
            raise ValueError(f"track {net} of channel {channel} joins nothing")
        start = outer if net in PORTS else min(xs) - 0.4
        script.paint("metal2", start, y - TRACK_WIDTH / 2, max(xs) + 0.4,
                     y + TRACK_WIDTH / 2)

    script.comment("Ports")
    for net in PORTS:
        channel = 0 if net == "VSS" else 4 if net in ("VDD", "OUT") else 1
        y = router.tracks[(channel, net)]
        script.label(net, "metal2", outer + 0.1, y - 0.15, outer + 0.5, y + 0.15)
