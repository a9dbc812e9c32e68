# ----------------------------------------------------------------------
# nulling.py    nulling network of M8, M10 and M13 with its resistor
# ----------------------------------------------------------------------
from .magic import Drawn, Script, internal, snap
from .matched import BUS_PITCH, BUS_WIDTH, COLUMN_WIDTH, MatchedArray, Role, \
    draw_cell, instances

CELL   = "nulling"
TITLE  = "Nulling network M8, M10 and M13"
PORTS  = ["VA", "VB", "VC", "VDD", "VSS", "VZ"]
FORMS  = ("series", "vdd")
TRUNKS = ["VA", "VC", "VZ"]

RESISTOR_GENERATOR = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_WIDTH     = 0.35

# ----------------------------------------------------------------------
# Resistor geometry of the kit's generator
# ----------------------------------------------------------------------
# Read off the GDS that the generator writes with guard 0 for l of 0.6,
# 1.0 and 2.3 um. The cell is centred on the body and its heads run along
# y. The first metal of a head reaches l/2 + 2.05 um from the centre and
# the urpm marker l/2 + 2.28 um.
MARKER_HALF_WIDTH    = 0.635
MARKER_BEYOND_BODY   = 2.28
METAL_BEYOND_BODY    = 2.05
TERMINAL_BEYOND_BODY = 1.0     # via on each head, from the body's end

RESISTOR_CLEARANCE   = 1.0     # marker to the ring's centre line and the buses
TIE_CLEARANCE        = 0.4     # head metal to the right dummy's tie
TIE_HALF             = 0.5     # half height of a dummy's tie, as matched.py draws it

GROUP_GAP            = 3.0     # between the rings' centre lines
FIRST_TRUNK          = 1.6     # below the rings' centre lines
LABEL_HALF           = 0.1


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------
def _row(record, name):
    device = record.devices[name]
    return "D" + "A" * device.fingers + "D"


def groups(record):
    """The three arrays of the cell: M10, M8 and M13 with their rings."""
    if record.form not in FORMS:
        raise ValueError(f"nulling draws the {' and '.join(FORMS)} forms, "
                         f"not {record.form}")
    devices = record.devices
    source = "VP" if record.form == "series" else "VZ"

    m10 = MatchedArray(
        cell="nulling_m10", polarity="p", width=devices["M10"].finger_w,
        length=devices["M10"].l, rows=[_row(record, "M10")],
        roles={"A": Role("M10", gate="VC", drain="VC", source="VB")},
        ring_net="VB",
        gate_buses=[["VC"]],
        channel_buses=[["VC", "VB"]],
        ports=["VB", "VC"])

    m8 = MatchedArray(
        cell="nulling_m8", polarity="p", width=devices["M8"].finger_w,
        length=devices["M8"].l, rows=[_row(record, "M8")],
        roles={"A": Role("M8", gate="VC", drain="VA", source="VZ")},
        ring_net="VZ",
        gate_buses=[["VC"]],
        channel_buses=[["VA", "VZ"]],
        ports=["VA", "VC", "VZ"])

    # The series resistor stands in the room right of M13's buses
    room = 2 * RESISTOR_CLEARANCE + 2 * MARKER_HALF_WIDTH if record.form == "series" else 0.0
    m13 = MatchedArray(
        cell="nulling_m13", polarity="n", width=devices["M13"].finger_w,
        length=devices["M13"].l, rows=[_row(record, "M13")],
        roles={"A": Role("M13", gate="VDD", drain="VA", source=source)},
        ring_net="VSS",
        gate_buses=[["VDD"]],
        channel_buses=[["VA", source]],
        ports=sorted(["VA", "VDD", "VSS", source]),
        room=room)

    return {"M10": m10, "M8": m8, "M13": m13}


# Nets that leave each group for the trunks below the rings
def _stubs(record):
    stubs = {"M10": ["VC"], "M8": ["VA", "VC", "VZ"], "M13": ["VA"]}
    if record.form == "vdd":
        stubs["M13"].append("VZ")
    return stubs


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def nulling(record):
    script = Script(CELL)
    script.emit("drc off")
    script.emit("snap internal")
    arrays, _ = draw_nulling(script, record)
    script.comment("Write")
    script.emit(f"gds write {CELL}")
    script.emit("quit -noprompt")

    lines = []
    for name in ("M8", "M10", "M13"):
        lines += instances(arrays[name], record.devices)
    if record.form == "series":
        lines.append(f"XRP VP VZ VSS {record.resistor.model} l={record.resistor.l:g}")
    title = f"{TITLE} with its series resistor" if record.form == "series" else TITLE
    return Drawn(CELL, title, PORTS, script, lines)


def draw_nulling(script, record):
    """Draw the cell into a script and save it; return its groups and plan.

    The plan gives, in the cell's own um, the trunks (net -> y, from x to
    x), the x of every metal 3 stub, the rings of the groups and the VDD
    gate bus, so that a cell above can route to them.
    """
    arrays = groups(record)
    stubs = _stubs(record)

    # Each stub drops between two fingers of its group
    for name, nets in stubs.items():
        gaps = len(arrays[name].rows[0]) - 1
        if len(nets) > gaps:
            raise ValueError(f"nulling brings {len(nets)} nets out of {name} between its "
                             f"fingers and needs at least {len(nets) - 1} fingers of {name}, "
                             f"not {record.devices[name].fingers}")

    for array in arrays.values():
        draw_cell(script, array)
    if record.form == "series":
        resistor = _draw_resistor(script, record.resistor)

    # Placement, left to right, rings aligned at the bottom
    script.comment(f"Cell {CELL}")
    script.emit(f"load {CELL} -force")
    script.emit("snap internal")
    offsets = {}
    cursor = 0.0
    for name, array in arrays.items():
        x0, y0, x1, _ = array.ring
        offsets[name] = (snap(cursor - x0), snap(-y0))
        cursor += x1 - x0 + GROUP_GAP
        script.emit(f"getcell {array.cell} 0 child 0 0 parent "
                    f"{internal(offsets[name][0])} {internal(offsets[name][1])}")
        script.emit(f"identify {name.lower()}")

    trunk_y = {net: -FIRST_TRUNK - k * BUS_PITCH for k, net in enumerate(TRUNKS)}
    drops = {net: [] for net in TRUNKS}

    script.comment("Stubs to the trunks")
    for name, nets in stubs.items():
        array = arrays[name]
        dx, dy = offsets[name]
        xs = [finger["x"] for finger in array.placed]
        gaps = [(left + right) / 2 for left, right in zip(xs, xs[1:])]
        for net, x in zip(nets, gaps):
            x = snap(x + dx)
            top = min(array.levels[net]) + dy
            _stub(script, x, top, trunk_y[net])
            drops[net].append(x)

    if record.form == "series":
        drops["VZ"].append(_place_resistor(script, arrays["M13"], offsets["M13"],
                                           resistor, record.resistor.l, trunk_y["VZ"]))

    script.comment("Trunks")
    left = min(x for xs in drops.values() for x in xs) - 1.0
    for net in TRUNKS:
        y = trunk_y[net]
        script.paint("metal2", left, y - BUS_WIDTH / 2, max(drops[net]) + 0.5,
                     y + BUS_WIDTH / 2)

    _labels(script, arrays, offsets, trunk_y, left)
    script.emit("select top cell")
    script.emit(f"save {CELL}")

    rings = {name: (array.ring[0] + offsets[name][0], array.ring[1] + offsets[name][1],
                    array.ring[2] + offsets[name][0], array.ring[3] + offsets[name][1])
             for name, array in arrays.items()}
    bus_left, bus_right = arrays["M13"].span
    plan = {
        "trunks": {net: (trunk_y[net], left, max(drops[net]) + 0.5) for net in TRUNKS},
        "stubs": sorted(x for xs in drops.values() for x in xs),
        "rings": rings,
        "vdd": (max(arrays["M13"].levels["VDD"]) + offsets["M13"][1],
                bus_left + offsets["M13"][0], bus_right + offsets["M13"][0]),
    }
    return arrays, plan


def _stub(script, x, top, bottom):
    half = COLUMN_WIDTH / 2
    script.paint("metal3", x - half, bottom - 0.3, x + half, top + 0.3)
    script.via("via2", x, top, 0.28)
    script.via("via2", x, bottom, 0.28)


# ----------------------------------------------------------------------
# Series resistor
# ----------------------------------------------------------------------
def _draw_resistor(script, resistor):
    name = f"{CELL}_rp"
    script.comment("Resistor from the kit's generator")
    script.emit(f"load {name} -force")
    script.emit("box values 0 0 0 0")
    script.emit(f"set parameters [dict merge [sky130::{RESISTOR_GENERATOR}_defaults] "
                f"{{w {RESISTOR_WIDTH:g} l {resistor.l:g} m 1 nx 1 guard 0}}]")
    script.emit(f"sky130::{RESISTOR_GENERATOR}_draw $parameters")
    script.emit(f"save {name}")
    return name


def _place_resistor(script, array, offset, name, length, trunk):
    """Place the resistor in M13's ring, join it to VP, return its VZ drop."""
    dx, dy = offset
    ring_x0, ring_y0, ring_x1, _ = array.ring
    _, bus_right = array.span
    half = length / 2

    # Lowest place in the ring, which must stay below the right dummy's tie
    x = snap(bus_right + RESISTOR_CLEARANCE + MARKER_HALF_WIDTH)
    y = snap(ring_y0 + RESISTOR_CLEARANCE + MARKER_BEYOND_BODY + half)
    tie = array.placed[-1]["y"] - TIE_HALF
    if y + half + METAL_BEYOND_BODY + TIE_CLEARANCE > tie:
        raise ValueError(f"nulling: a resistor of l = {length:g} um does not fit "
                         f"beside M13 fingers of {array.width:g} um")

    script.comment("Series resistor")
    script.emit(f"getcell {name} 0 child 0 0 parent {internal(x + dx)} {internal(y + dy)}")
    script.emit("identify rp")
    lower = snap(y - half - TERMINAL_BEYOND_BODY)
    upper = snap(y + half + TERMINAL_BEYOND_BODY)

    # VP bus carried on to the lower head
    vp = min(array.levels["VP"])
    script.paint("metal2", bus_right - 0.5 + dx, vp - BUS_WIDTH / 2 + dy,
                 x + BUS_WIDTH / 2 + dx, vp + BUS_WIDTH / 2 + dy)
    script.paint("metal2", x - BUS_WIDTH / 2 + dx, min(vp, lower) - BUS_WIDTH / 2 + dy,
                 x + BUS_WIDTH / 2 + dx, max(vp, lower) + BUS_WIDTH / 2 + dy)
    script.via("via1", x + dx, lower + dy, 0.26)

    # Upper head to the VZ trunk
    script.via("via1", x + dx, upper + dy, 0.26)
    _stub(script, snap(x + dx), upper + dy, trunk)
    return snap(x + dx)


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
def _labels(script, arrays, offsets, trunk_y, left):
    script.comment("Ports")
    for net in TRUNKS:
        y = trunk_y[net]
        script.label(net, "metal2", left + 0.1, y - 0.15, left + 0.5, y + 0.15)

    # Ring ports on a patch of first metal over the ring's lower side
    for name, net in (("M10", "VB"), ("M13", "VSS")):
        x0, y0, _, _ = arrays[name].ring
        dx, dy = offsets[name]
        x, y = x0 + dx + 2.0, y0 + dy
        script.paint("metal1", x, y - LABEL_HALF, x + 0.4, y + LABEL_HALF)
        script.label(net, "metal1", x, y - LABEL_HALF, x + 0.4, y + LABEL_HALF)

    bus_left, _ = arrays["M13"].span
    dx, dy = offsets["M13"]
    y = max(arrays["M13"].levels["VDD"]) + dy
    x = bus_left + dx
    script.paint("metal2", x + 0.1, y - 0.15, x + 0.5, y + 0.15)
    script.label("VDD", "metal2", x + 0.1, y - 0.15, x + 0.5, y + 0.15)
