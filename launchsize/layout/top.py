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
TRACK_GAP    = TRACK_PITCH - TRACK_WIDTH
RAIL_WIDTH   = 2.0
STUB_WIDTH   = 0.5
STUB_PITCH   = 1.0
METAL3_SPACE = 0.3
VIA2_SIZE    = 0.28
VIA1_SIZE    = 0.26
VIA3_SIZE    = 0.32

# Supplies and output
STRAP_WIDTH     = 0.9    # metal 3 from a bus to its track
STRAP_VIA       = 0.68   # two cuts of via 2 across a strap
STRAP_PITCH     = 12.0   # least distance between two straps of one bus
NECK_CLEARANCE  = 1.0    # wide track narrowed this far beside another net's crossing
GAP_CLEARANCE   = 2.0    # band left out this far beside another net's crossing
QUIET_CLEARANCE = 4.0    # from a strap to another net's metal 3 beside it
SPINE_CLEARANCE = 0.75   # from the cells to the first spine
SPINE_GAP       = 0.6
LINK_HEIGHT     = 4.0    # metal 3 from the OUT spine into Cc's bottom plates
LINK_OVERLAP    = 1.0
CC_CLEARANCE    = 1.0    # added below Cc, to keep VZ's bus off the OUT collector

# Channels from the bottom rail to the top rail, each a list of tracks
# from the bottom up
CHANNELS = [
    ["VSS"],
    ["X", "VA", "TAIL", "IBIAS", "INN", "INP", "OUT", "VDD", "VSS"],
    ["VA", "VB", "VC", "VSS"],
    ["VDD", "OUT"],
    ["VDD"],
]
RAILS  = {(0, "VSS"), (4, "VDD")}
WIDTHS = {(1, "VDD"): 2.0, (1, "OUT"): 2.5, (3, "OUT"): 1.0}

# OUT collects the output stage's straps on metal 3 above the VDD track
METAL3_TRACKS = {(3, "OUT")}

# The nets of the output stage's current cross each other at full width.
# Wide metal of theirs narrows under the crossing of any other net, so that
# no signal node gains capacitance from it.
WIDE = ("VDD", "VSS", "OUT")

# Spines at the left, innermost first, with their widths
SPINE = {"OUT": 2.5, "VDD": 2.5, "VSS": 1.0}

# Outermost buses widened across their rings into the track beside them:
# cell, net, channel
BANDS = [("output_stage", "VDD", 3), ("bias_mirror", "VSS", 1)]

# Buses joined to their tracks by straps: cell, net, channel
STRAPS = [("output_stage", "OUT", 3), ("bias_mirror", "OUT", 1), ("load_mirror", "VDD", 1)]

# Ports labelled at the left end of a track, by channel; OUT on its spine
LABELS = {"VSS": 0, "VDD": 4, "INP": 1, "INN": 1, "IBIAS": 1}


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
    verticals: list = field(default_factory=list)    # x, y0, y1, width, net of metal 3
    keepouts: list = field(default_factory=list)     # x, y0, y1
    widths: dict = field(default_factory=dict)       # (channel, net) -> width, if not TRACK_WIDTH

    def free(self, x, y0, y1, width=STUB_WIDTH):
        low, high = sorted((y0, y1))
        others = [(other_x, other_low, other_high, STUB_WIDTH)
                  for other_x, other_low, other_high in self.keepouts]
        others += [vertical[:4] for vertical in self.verticals]
        for other_x, other_low, other_high, other_width in others:
            clearance = max(STUB_PITCH, (width + other_width) / 2 + METAL3_SPACE)
            if abs(other_x - x) < clearance and low < other_high + 0.5 \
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

    def width(self, channel, net):
        return self.widths.get((channel, net), TRACK_WIDTH)

    def stub(self, net, channel, x, y):
        """Metal 3 from a bus at (x, y) to the net's track in a channel."""
        track = self.tracks[(channel, net)]
        self.vertical(x, y, track, net=net)
        self.script.via("via2", x, y, VIA2_SIZE)
        if (channel, net) not in METAL3_TRACKS:
            self.script.via("via2", x, track, VIA2_SIZE)
        self.reach.setdefault((channel, net), []).append(x)

    def strap(self, net, channel, x, y):
        """Wide metal 3 from a bus at (x, y) to the net's track, with two cuts
        of via 2 at each end, or four on a wide track."""
        track = self.tracks[(channel, net)]
        self.vertical(x, y, track, STRAP_WIDTH, net)
        _via_box(self.script, "via2", x, y, STRAP_VIA, VIA2_SIZE)
        if (channel, net) not in METAL3_TRACKS:
            across = STRAP_VIA if self.width(channel, net) >= STRAP_VIA + 0.2 else VIA2_SIZE
            _via_box(self.script, "via2", x, track, STRAP_VIA, across)
        self.reach.setdefault((channel, net), []).append(x)

    def join(self, net, x, channels):
        """Metal 3 at x across the net's tracks in the channels, with a via on each."""
        levels = [self.tracks[(channel, net)] for channel in channels]
        self.vertical(x, min(levels), max(levels), net=net)
        for channel, y in zip(channels, levels):
            self.script.via("via2", x, y, VIA2_SIZE)
            self.reach.setdefault((channel, net), []).append(x)

    def vertical(self, x, y0, y1, width=STUB_WIDTH, net=None):
        low, high = sorted((y0, y1))
        self.script.paint("metal3", x - width / 2, low - 0.2, x + width / 2, high + 0.2)
        self.verticals.append((x, low, high, width, net))

    def crossings(self, net, low, high, left, right):
        """Metal 3 of other nets, save the wide ones, across the span from
        left to right between the heights low and high: (x, width) each."""
        return sorted((x, width) for x, y0, y1, width, other in self.verticals
                      if other not in (net, *WIDE) and left < x + width / 2
                      and x - width / 2 < right and y0 < high and low < y1)

    def crosses(self, net, x, y0, y1, width):
        """Whether metal 3 at x from y0 to y1 would cross the track of another
        net, save the wide ones, as far as the track reaches so far."""
        low, high = sorted((y0, y1))
        for (channel, other), y in self.tracks.items():
            if other in (net, *WIDE) or not low < y < high:
                continue
            xs = self.reach.get((channel, other), [])
            left = float("-inf") if LABELS.get(other) == channel else min(xs, default=x) - 0.4
            right = max(xs, default=float("-inf")) + 0.4
            if left - NECK_CLEARANCE < x + width / 2 and x - width / 2 < right + NECK_CLEARANCE:
                return True
        return False

    def ring_stub(self, net, channel, x, ring_y, towards):
        """Via 1 onto a ring's first metal, then metal 3 to the track."""
        self.script.via("via1", x, ring_y, VIA1_SIZE)
        landing = snap(ring_y + towards * 0.6)
        self.script.paint("metal2", x - 0.2, min(ring_y, landing) - 0.2,
                          x + 0.2, max(ring_y, landing) + 0.2)
        self.stub(net, channel, x, landing)


def _via_box(script, kind, x, y, width, height):
    # The kit's via procedures fill the box with as many cuts as fit
    script.box(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2),
               snap(y + height / 2))
    script.emit(f"sky130::{kind}_draw")


def _spans(left, right, holes):
    """Pieces of left to right outside the holes (x0, x1), none narrower than 0.5 um."""
    pieces = []
    start = left
    for hole_left, hole_right in sorted(holes):
        if hole_left - start >= 0.5:
            pieces.append((start, min(hole_left, right)))
        start = max(start, hole_right)
    if right - start >= 0.5:
        pieces.append((start, right))
    return [(snap(x0), snap(x1)) for x0, x1 in pieces if x1 > x0]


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
    widths = {}
    cursor = 0.0

    def channel(index):
        nonlocal cursor
        for net in CHANNELS[index]:
            width = RAIL_WIDTH if (index, net) in RAILS else WIDTHS.get((index, net), TRACK_WIDTH)
            widths[(index, net)] = width
            tracks[(index, net)] = snap(cursor + width / 2)
            cursor += width + TRACK_GAP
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
    cap_bottom = cursor + CC_CLEARANCE
    cursor = cap_bottom + height("miller_cap") + ROW_GAP
    channel(4)

    router = Router(script, tracks, widths=widths)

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
    router.vertical(vz_x, vz_trunk, plate, net="VZ")
    script.via("via2", vz_x, vz_trunk, VIA2_SIZE)
    script.via("via3", vz_x, plate, VIA3_SIZE)

    arrays = {"input_pair": pair, "load_mirror": mirror, "bias_mirror": bias,
              "output_stage": stage}
    bands = _route_cells(router, placed, arrays, null)
    _route_channels(router, placed, bands, cap)

    script.emit("select top cell")
    script.emit(f"save {CELL}")
    script.comment("Write")
    script.emit(f"gds write {CELL}")
    script.emit("quit -noprompt")
    return Drawn(CELL, TITLE, PORTS, script, [])


def _between_fingers(cell, array, prefer="left"):
    """Places midway between two fingers, where no via 1 of a strip or a
    gate lies below, from the left, from the right, or nearest an x."""
    xs = sorted({finger["x"] for finger in array.placed})
    places = [cell.point(snap((left + right) / 2), 0)[0] for left, right in zip(xs, xs[1:])]
    if prefer == "left":
        return places
    if prefer == "right":
        return places[::-1]
    return sorted(places, key=lambda x: (abs(x - prefer), x))


def _along(left, right, prefer="left"):
    places = []
    x = snap(left)
    while x <= right:
        places.append(x)
        x = snap(x + 0.5)
    return places if prefer == "left" else places[::-1]


def _facing(cell, array, net, towards):
    """World height of the net's bus nearest the side of the cell that
    faces up (towards 1) or down (towards -1)."""
    return max(towards * cell.point(0, level)[1] for level in array.levels[net]) * towards


def _band(router, cell, array, net, channel):
    """Metal 2 that widens a cell's outermost bus across its ring to the
    net's track in the channel beside it: x0, x1 and the heights of the bus
    and of the track."""
    _, _, _, top = cell.world()
    towards = 1 if router.tracks[(channel, CHANNELS[channel][0])] > top else -1
    bus = _facing(cell, array, net, towards)
    outermost = max(towards * _facing(cell, array, other, towards) for other in array.levels)
    nearest = CHANNELS[channel][0] if towards > 0 else CHANNELS[channel][-1]
    if towards * bus < outermost or nearest != net:
        raise ValueError(f"{array.cell}: {net} is not the outermost bus beside its track "
                         f"in channel {channel}")
    left, right = (array.ring[0], array.ring[2]) if net == array.ring_net else array.span
    return {"net": net, "channel": channel, "x0": cell.point(left, 0)[0],
            "x1": cell.point(right, 0)[0], "bus": bus, "track": router.tracks[(channel, net)]}


def _straps(router, cell, array, net, channel):
    """Straps from the net's bus nearest a channel to its track there, at
    places between fingers at least STRAP_PITCH apart that cross no other
    net's track and keep clear of other nets' metal 3."""
    track = router.tracks[(channel, net)]
    y = _facing(cell, array, net, 1 if track > cell.world()[3] else -1)
    last = None
    for x in _between_fingers(cell, array):
        if last is not None and x - last < STRAP_PITCH:
            continue
        if not router.free(x, y, track, STRAP_WIDTH) or \
                router.crosses(net, x, y, track, STRAP_WIDTH) or \
                router.crossings(net, min(y, track), max(y, track), x - QUIET_CLEARANCE,
                                 x + QUIET_CLEARANCE):
            continue
        router.strap(net, channel, x, y)
        last = x
    if last is None:
        raise ValueError(f"no room for a strap of {net} from {array.cell}")


def _route_cells(router, placed, arrays, null):
    script = router.script
    pair, mirror = arrays["input_pair"], arrays["load_mirror"]
    bias, stage = arrays["bias_mirror"], arrays["output_stage"]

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

    # Quiet nets take the places nearest their other stubs, to keep their
    # tracks short
    script.comment("Bias mirror")
    tap("bias_mirror", bias, "TAIL", 1, level=min(bias.levels["TAIL"]),
        prefer=router.reach[(1, "TAIL")][0])
    tap("bias_mirror", bias, "IBIAS", 1, level=min(bias.levels["IBIAS"]))
    tap("bias_mirror", bias, "VC", 2, level=min(bias.levels["VC"]), prefer="right")

    # VA rises from the first channel to the second across the bias row
    x = router.pick(_between_fingers(placed["bias_mirror"], bias),
                    router.tracks[(1, "VA")], router.tracks[(2, "VA")])
    router.join("VA", x, (1, 2))

    script.comment("Output stage")
    tap("output_stage", stage, "VA", 2, level=min(stage.levels["VA"]), prefer=x)
    tap("output_stage", stage, "VB", 2, level=max(stage.levels["VB"]), prefer="right")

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

    # Supplies and output last, in the places the other nets leave
    script.comment("Supply and output straps")
    bands = {name: _band(router, placed[name], arrays[name], net, channel)
             for name, net, channel in BANDS}
    for band in bands.values():
        router.reach.setdefault((band["channel"], band["net"]), []).extend(
            (band["x0"], band["x1"]))
    for name, net, channel in STRAPS:
        _straps(router, placed[name], arrays[name], net, channel)
    return bands


def _route_channels(router, placed, bands, cap):
    script = router.script
    left_edge = min(cell.world()[0] for cell in placed.values())
    right_edge = max(cell.world()[2] for cell in placed.values())

    spine_x = {}
    edge = left_edge - SPINE_CLEARANCE
    for net, width in SPINE.items():
        spine_x[net] = snap(edge - width / 2)
        edge -= width + SPINE_GAP
    outer = snap(edge + SPINE_GAP - 1.0)

    # OUT reaches the bottom plates of Cc on metal 3 from its spine
    cap_cell = placed["miller_cap"]
    x0, y0, _, y1 = cap["plate"]
    west, _ = cap_cell.point(x0, 0)
    plate = sorted((cap_cell.point(0, y0)[1], cap_cell.point(0, y1)[1]))
    link = (snap(max(plate[1] - LINK_HEIGHT, plate[0])), snap(plate[1]))

    # A band that joins a track runs on to the net's spine, and the spine
    # lands on each of its tracks and bands with one array of via 2
    landings = {}
    for (channel, net), y in router.tracks.items():
        half = router.width(channel, net) / 2
        landings[(channel, net)] = (y - half, y + half)
    for band in bands.values():
        if band["net"] in spine_x:
            key = (band["channel"], band["net"])
            band["x0"] = min(band["x0"], spine_x[band["net"]] - SPINE[band["net"]] / 2)
            low, high = landings[key]
            landings[key] = (min(low, band["bus"]), max(high, band["bus"]))

    spans = {}
    for net, x in spine_x.items():
        channels = [channel for channel, name in router.tracks if name == net]
        low = min(landings[(channel, net)][0] for channel in channels)
        high = max(landings[(channel, net)][1] for channel in channels)
        if net == "OUT":
            high = max(high, link[1])
        spans[net] = (snap(low), snap(high))
        for channel in channels:
            router.reach.setdefault((channel, net), []).append(x)

    def extent(key):
        channel, net = key
        if key in RAILS or LABELS.get(net) == channel:
            left = outer
        else:
            xs = router.reach.get(key, [])
            if not xs:
                raise ValueError(f"track {net} of channel {channel} joins nothing")
            left = min(xs) - (SPINE[net] / 2 if min(xs) == spine_x.get(net) else 0.4)
        xs = router.reach.get(key, [])
        right = right_edge if key in RAILS else max(xs, default=left) + 0.4
        if right <= left:
            raise ValueError(f"track {net} of channel {channel} joins nothing")
        return snap(left), snap(right)

    extents = {key: extent(key) for key in router.tracks}

    script.comment("Spines")
    for net, x in spine_x.items():
        width = SPINE[net]
        low, high = spans[net]
        necks = []
        for (channel, other), y in router.tracks.items():
            left, right = extents[(channel, other)]
            if other in (net, *WIDE) or not low < y < high or not left < x < right:
                continue
            half = router.width(channel, other) / 2 + NECK_CLEARANCE
            necks.append((y - half, y + half))
        router.verticals.append((x, low, high, width, net))
        script.paint("metal3", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        for y0, y1 in _spans(low, high, necks):
            script.paint("metal3", x - width / 2, y0, x + width / 2, y1)
        for channel, name in router.tracks:
            if name == net and (channel, net) not in METAL3_TRACKS:
                y0, y1 = landings[(channel, net)]
                _via_box(script, "via2", x, snap((y0 + y1) / 2), width - 0.2,
                         max(snap(y1 - y0 - 0.2), VIA2_SIZE))

    script.comment("Tracks")
    for key, y in router.tracks.items():
        channel, net = key
        left, right = extents[key]
        width = router.width(channel, net)
        if key in METAL3_TRACKS:
            crossing = [x for x, y0, y1, other_width, other in router.verticals
                        if other != net and y0 < y < y1
                        and left < x + other_width / 2 and x - other_width / 2 < right]
            if crossing:
                raise ValueError(f"metal 3 at x = {crossing[0]:g} um crosses the {net} "
                                 f"track of channel {channel}")
            script.paint("metal3", left, y - width / 2, right, y + width / 2)
            continue
        script.paint("metal2", left, y - min(width, TRACK_WIDTH) / 2, right,
                     y + min(width, TRACK_WIDTH) / 2)
        if width <= TRACK_WIDTH:
            continue
        necks = [(x - other_width / 2 - NECK_CLEARANCE, x + other_width / 2 + NECK_CLEARANCE)
                 for x, other_width in router.crossings(net, y - width / 2, y + width / 2,
                                                        left, right)]
        for x0, x1 in _spans(left, right, necks):
            script.paint("metal2", x0, y - width / 2, x1, y + width / 2)

    script.comment("Bands over the rings")
    for band in bands.values():
        low, high = sorted((band["bus"], band["track"]))
        holes = [(x - width / 2 - GAP_CLEARANCE, x + width / 2 + GAP_CLEARANCE)
                 for x, width in router.crossings(band["net"], low, high, band["x0"], band["x1"])]
        for x0, x1 in _spans(band["x0"], band["x1"], holes):
            script.paint("metal2", x0, low, x1, high)

    script.comment("Output to Cc")
    x = spine_x["OUT"]
    script.paint("metal3", x - SPINE["OUT"] / 2, link[0], west + LINK_OVERLAP, link[1])

    # Every port is labelled on metal 2, OUT on a pad under its spine where
    # the collector of the output stage joins it. The label stands on a
    # tab left of the pad's vias, so that it stays on metal 2.
    script.comment("Ports")
    half = SPINE["OUT"] / 2
    low = snap(router.tracks[(3, "OUT")] - router.width(3, "OUT") / 2)
    high = snap(low + 2 * half)
    tab = snap(x - half - SPINE_GAP / 2)
    script.paint("metal2", x - half, low, x + half, high)
    script.paint("metal2", tab, low, x - half, low + 0.6)
    _via_box(script, "via2", x, snap((low + high) / 2), 2 * half - 0.2, high - low - 0.2)
    for net in PORTS:
        if net == "OUT":
            script.label(net, "metal2", tab + 0.05, low + 0.1, tab + 0.25, low + 0.5)
            continue
        y = router.tracks[(LABELS[net], net)]
        script.label(net, "metal2", outer + 0.1, y - 0.15, outer + 0.5, y + 0.15)
