# ----------------------------------------------------------------------
# matched.py    matched transistor arrays with dummies and a guard ring
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

from .magic import GRID_UM, Script, internal, snap

# ----------------------------------------------------------------------
# Finger geometry of the kit's generator
# ----------------------------------------------------------------------
# One finger is drawn with nf = 1 and its poly contact on one side only.
# The generator centres the poly, not the diffusion, so the diffusion sits
# off centre by diff_offset. These figures were read off the GDS that the
# generator writes for 12/2 nfet_01v8_lvt and 15/2 pfet_01v8_lvt fingers,
# and hold for 45/2 pfet_01v8_lvt fingers.
FINGER = {
    "n": {"diff_offset": -0.155, "gate_strip": 0.275},
    "p": {"diff_offset": -0.180, "gate_strip": 0.320},
}
STRIP_OFFSET = 0.145      # centre of a source or drain strip, beyond L/2

# Magic's resistance extraction places a finger's source and drain terminal
# at the middle of the gate edge and, where no contact cut lies there, leads
# the whole current along the contact column to the nearest cut: about
# 200 ohm on a PMOS and 90 ohm on an NMOS finger, against 20 ohm and 13 ohm
# with a cut at the middle (make study-terminal). The contact area is
# therefore shortened where the generator's full column would hold an even
# count of cuts; it loses one cut of dozens.
CONTACT_SURROUND = 0.06   # diffusion beyond the contact area, each end
CUT, CUT_PITCH = 0.17, 0.34
STRIP_HALF = 0.115        # half width of a source or drain strip
DIFF_BEYOND_GATE = 0.29   # diffusion beyond the gate edge

GENERATOR = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
RING = {"n": ("psd", "psc"), "p": ("nsd", "nsc")}

FINGER_GAP = 0.6          # diffusion to diffusion between fingers
TAP_GAP = 0.9             # more between two fingers with a tap stripe
BUS_WIDTH = 0.48
BUS_PITCH = 0.9
FIRST_BUS = 0.7           # from a row's edge to its first bus
COLUMN_WIDTH = 0.5
COLUMN_PITCH = 1.1
RING_CLEARANCE = 1.0      # from the routing to the ring's centre line
RING_METAL = 0.23
NWELL_BEYOND_RING = 0.4


@dataclass(frozen=True)
class Role:
    """What one letter of a row pattern stands for."""
    device: str
    gate: str
    drain: str
    source: str
    width: float = 0.0    # of one finger, when it differs from the array's


@dataclass
class MatchedArray:
    cell: str
    polarity: str
    width: float          # of one finger
    length: float
    rows: list            # patterns, top row first, D for a dummy
    roles: dict           # letter -> Role
    ring_net: str
    gate_buses: list      # for each row, gate nets nearest the row first
    channel_buses: list   # for each row, source and drain nets likewise
    ports: list
    tap_columns: tuple = ()   # columns with a tap stripe on their left
    room: float = 0.0         # free width inside the ring, right of the buses
    placed: list = field(default_factory=list)
    distances: dict = field(default_factory=dict)
    ring: tuple = ()          # centre line of the guard ring, once drawn
    span: tuple = ()          # left and right ends of the buses, once drawn
    levels: dict = field(default_factory=dict)   # net -> bus heights
    columns: dict = field(default_factory=dict)  # net -> x of its metal 3 columns

    def finger_width(self, letter):
        if letter == "D":
            return self.width
        return self.roles[letter].width or self.width


def finger_name(polarity, width, length):
    return f"finger_{polarity}_{width:g}_{length:g}".replace(".", "p")


def draw(array):
    """Return the Magic script that draws the array as one cell."""
    script = Script(array.cell)
    script.emit("drc off")
    script.emit("snap internal")
    draw_cell(script, array)
    script.comment("Write")
    script.emit(f"gds write {array.cell}")
    script.emit("quit -noprompt")
    return script


def contact_cuts(width, coverage=100.0):
    """Diffusion contact cuts in one column beside the gate of a finger."""
    # In whole nm, as the cuts are laid on the layout's grid
    height = round((width - 2 * CONTACT_SURROUND) * coverage / 100 * 1000)
    return (height + round(CUT * 1000)) // round(CUT_PITCH * 1000)


def contact_coverage(width):
    """Diffusion contact coverage (%) that leaves an odd count of cuts, so that
    one cut sits at the middle of the gate edge."""
    count = contact_cuts(width)
    if count % 2:
        return 100.0
    # The middle of the range that holds one cut fewer
    return round(100 * CUT_PITCH * (count - 1) / (width - 2 * CONTACT_SURROUND), 3)


def make_finger(script, polarity, width, length):
    """Draw one finger cell with the kit's generator, once for each script."""
    name = finger_name(polarity, width, length)
    if name in script.made:
        return name
    script.made.add(name)
    script.comment("Finger from the kit's generator")
    script.emit(f"load {name} -force")
    script.emit("box values 0 0 0 0")
    script.emit(f"set parameters [dict merge [sky130::{GENERATOR[polarity]}_defaults] "
                f"{{w {width:g} l {length:g} nf 1 m 1 guard 0 "
                f"topc 1 botc 0 full_metal 1 diffcov {contact_coverage(width):g}}}]")
    script.emit(f"sky130::{GENERATOR[polarity]}_draw $parameters")
    script.emit(f"save {name}")
    return name


def draw_cell(script, array):
    """Draw the array into its own cell of a script and save that cell."""
    geometry = FINGER[array.polarity]
    half_length = array.length / 2
    pitch = snap(array.length + 2 * DIFF_BEYOND_GATE + FINGER_GAP)
    columns = len(array.rows[0])
    if any(len(row) != columns for row in array.rows):
        raise ValueError(f"{array.cell}: rows of unequal length")
    if len(array.rows) not in (1, 2):
        raise ValueError(f"{array.cell}: one or two rows only")
    if not len(array.rows) == len(array.gate_buses) == len(array.channel_buses):
        raise ValueError(f"{array.cell}: bus lists do not match the rows")
    if any(not 0 < tap < columns for tap in array.tap_columns):
        raise ValueError(f"{array.cell}: a tap stripe lies outside the rows")
    unknown = {letter for row in array.rows for letter in row} - set(array.roles) - {"D"}
    if unknown:
        raise ValueError(f"{array.cell}: no role for {', '.join(sorted(unknown))}")

    # Column positions and tap stripes
    finger_x = [column * pitch + TAP_GAP * sum(tap <= column for tap in array.tap_columns)
                for column in range(columns)]
    stripes = [snap((finger_x[tap - 1] + finger_x[tap]) / 2) for tap in array.tap_columns]

    fingers = {letter: make_finger(script, array.polarity, array.finger_width(letter),
                                   array.length)
               for letter in sorted({letter for row in array.rows for letter in row})}

    script.comment(f"Array {array.cell}")
    script.emit(f"load {array.cell} -force")
    script.emit("snap internal")

    # Vertical plan, from the top down
    rows = []
    tap_bar = None
    buses = []            # (net, y, (gate or channel, row))
    cursor = 0.0
    for index, pattern in enumerate(array.rows):
        contacts_up = index == 0
        sign = 1 if contacts_up else -1
        gate_nets = array.gate_buses[index]
        channel_nets = array.channel_buses[index]
        width = max(array.finger_width(letter) for letter in pattern)
        if contacts_up:
            for k, net in enumerate(reversed(gate_nets)):
                buses.append((net, cursor - k * BUS_PITCH, ("gate", index)))
            cursor -= (len(gate_nets) - 1) * BUS_PITCH + FIRST_BUS
            gate_strip = cursor
            contact_edge = gate_strip - geometry["gate_strip"]
            centre = contact_edge - width / 2
            far_edge = centre - width / 2
            cursor = far_edge - FIRST_BUS
            for k, net in enumerate(channel_nets):
                buses.append((net, cursor - k * BUS_PITCH, ("channel", index)))
            cursor -= (len(channel_nets) - 1) * BUS_PITCH
        else:
            # Tap bar between the rows, to keep every diffusion within the
            # latch-up distance of a substrate or well tap
            tap_bar = cursor - BUS_PITCH
            cursor -= 2 * BUS_PITCH
            for k, net in enumerate(reversed(channel_nets)):
                buses.append((net, cursor - k * BUS_PITCH, ("channel", index)))
            cursor -= (len(channel_nets) - 1) * BUS_PITCH + FIRST_BUS
            far_edge = cursor
            centre = far_edge - width / 2
            contact_edge = centre - width / 2
            gate_strip = contact_edge - geometry["gate_strip"]
            cursor = gate_strip - FIRST_BUS
            for k, net in enumerate(gate_nets):
                buses.append((net, cursor - k * BUS_PITCH, ("gate", index)))
            cursor -= (len(gate_nets) - 1) * BUS_PITCH
        # A narrower finger keeps its contacts on the gate bus side
        centres = {letter: contact_edge - sign * array.finger_width(letter) / 2
                   for letter in set(pattern)}
        rows.append({"pattern": pattern, "sign": sign, "centres": centres, "gate_strip": gate_strip,
                     "far_edge": far_edge, "contact_edge": contact_edge})

    # Distance of every bus from the row it serves
    for net, y, channel in buses:
        kind, index = channel
        edge = rows[index]["gate_strip"] if kind == "gate" else rows[index]["far_edge"]
        array.distances.setdefault(net, []).append(round(abs(y - edge), 6))

    # Join columns for every net with buses in more than one channel
    channels_of = {}
    for net, _, channel in buses:
        if net != array.ring_net:
            channels_of.setdefault(net, set()).add(channel)
    joined = [net for net in array.ports if len(channels_of.get(net, ())) > 1]

    first_x = 0.0
    last_x = finger_x[-1]
    finger_half = half_length + DIFF_BEYOND_GATE
    column_x = {}
    for k, net in enumerate(joined):
        offset = finger_half + 1.0 + k * COLUMN_PITCH
        column_x[net] = (snap(first_x - offset), snap(last_x + offset))
    array.columns = dict(column_x)
    outer = finger_half + 1.0 + max(len(joined) - 1, 0) * COLUMN_PITCH
    bus_left = snap(first_x - outer - 0.4)
    bus_right = snap(last_x + outer + 0.4)

    top = max(y for _, y, _ in buses) + BUS_WIDTH / 2
    bottom = min(y for _, y, _ in buses) - BUS_WIDTH / 2
    ring = (snap(bus_left - RING_CLEARANCE), snap(bottom - RING_CLEARANCE),
            snap(bus_right + array.room + RING_CLEARANCE), snap(top + RING_CLEARANCE))
    # The kit's ring procedure is centred on a box, so each side of the
    # ring spans an even number of grid steps
    ring = (ring[0] - GRID_UM * (internal(ring[2] - ring[0]) % 2),
            ring[1] - GRID_UM * (internal(ring[3] - ring[1]) % 2), ring[2], ring[3])
    ring = tuple(snap(value) for value in ring)
    array.ring = ring
    array.span = (bus_left, bus_right)
    for net, y, _ in buses:
        array.levels.setdefault(net, []).append(y)

    # Fingers
    script.comment("Fingers")
    for row_index, row in enumerate(rows):
        orientation = "0" if row["sign"] > 0 else "v"
        for column, letter in enumerate(row["pattern"]):
            x = finger_x[column]
            name = (f"dummy_{row_index}_{column}" if letter == "D"
                    else f"{array.roles[letter].device}_{row_index}_{column}")
            origin = row["centres"][letter] - row["sign"] * geometry["diff_offset"]
            script.emit(f"getcell {fingers[letter]} {orientation} child 0 0 parent "
                        f"{internal(x)} {internal(origin)}")
            script.emit(f"identify {name}")

    # Strips, stubs and vias
    script.comment("Source, drain and gate connections")
    for row_index, row in enumerate(rows):
        sign = row["sign"]
        for column, letter in enumerate(row["pattern"]):
            x = finger_x[column]
            left = x - half_length - STRIP_OFFSET
            right = x + half_length + STRIP_OFFSET
            centre = row["centres"][letter]
            if letter == "D":
                _tie_dummy(script, row, centre, x, half_length, ring)
                array.placed.append({"device": None, "x": x, "y": centre,
                                     "drain": None})
                continue
            role = array.roles[letter]
            # Left half keeps the drain on the left, the right half mirrors it
            if column < columns / 2:
                nets = {left: role.drain, right: role.source}
                drain = "left"
            else:
                nets = {left: role.source, right: role.drain}
                drain = "right"
            array.placed.append({"device": role.device, "x": x, "y": centre,
                                 "drain": drain})
            for strip_x, net in nets.items():
                y_bus = _bus_y(buses, net, ("channel", row_index), array)
                script.paint("metal1", strip_x - STRIP_HALF, centre,
                             strip_x + STRIP_HALF, y_bus - sign * 0.13)
                script.via("via1", strip_x, y_bus, 0.26)
            y_gate = _bus_y(buses, role.gate, ("gate", row_index), array)
            script.paint("metal1", x - 0.17, row["gate_strip"], x + 0.17,
                         y_gate + sign * 0.13)
            script.via("via1", x, y_gate, 0.26)

    # Buses and join columns
    script.comment("Buses")
    for net, y, _ in buses:
        if net == array.ring_net:
            x0, x1 = ring[0], ring[2]
        else:
            x0, x1 = bus_left, bus_right
        script.paint("metal2", x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)
        if net == array.ring_net:
            script.via("via1", ring[0], y, 0.26)
            script.via("via1", ring[2], y, 0.26)

    script.comment("Join columns")
    for net, (x_left, x_right) in column_x.items():
        levels = [y for n, y, _ in buses if n == net]
        for x in (x_left, x_right):
            script.paint("metal3", x - COLUMN_WIDTH / 2, min(levels) - 0.3,
                         x + COLUMN_WIDTH / 2, max(levels) + 0.3)
            for y in levels:
                script.via("via2", x, y, 0.28)

    _guard_ring(script, array, ring, tap_bar, stripes)
    _labels(script, array, buses, ring, bus_left)
    script.emit("select top cell")
    script.emit(f"save {array.cell}")


def instances(array, devices):
    """Netlist lines of the array's devices, the body on the ring's net."""
    lines = []
    for role in sorted(array.roles.values(), key=lambda role: int(role.device[1:])):
        device = devices[role.device]
        lines.append(f"X{role.device} {role.drain} {role.gate} {role.source} "
                     f"{array.ring_net} {device.model} L={device.l:g} W={device.w:g} "
                     f"nf={device.fingers}")
    return lines


def _bus_y(buses, net, channel, array):
    for name, y, where in buses:
        if name == net and where == channel:
            return y
    raise ValueError(f"{array.cell}: no bus for {net} in {channel[0]} {channel[1]}")


def _tie_dummy(script, row, centre, x, half_length, ring):
    # Gate, source and drain of a dummy go to the ring on first metal
    sign = row["sign"]
    outer_gate = row["gate_strip"] + sign * 0.12
    x0 = x - half_length - STRIP_OFFSET - STRIP_HALF
    x1 = x + half_length + STRIP_OFFSET + STRIP_HALF
    script.paint("metal1", x0, row["far_edge"], x1, outer_gate)
    side = ring[0] if x < 0.5 * (ring[0] + ring[2]) else ring[2]
    band = 0.5
    script.paint("metal1", side, centre - band, x0 if side < x else x1,
                 centre + band)


def _guard_ring(script, array, ring, tap_bar, stripes):
    x0, y0, x1, y1 = ring
    width, height = x1 - x0, y1 - y0
    centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
    diff_type, contact_type = RING[array.polarity]
    substrate = "psub" if array.polarity == "n" else "nwell"

    script.comment("Guard ring")
    script.box(centre_x, centre_y, centre_x, centre_y)
    script.emit(f"set ring [dict merge $sky130::ruleset {{plus_diff_type {diff_type} "
                f"plus_contact_type {contact_type} sub_type {substrate} "
                f"guard_sub_type {substrate} full_metal 1}}]")
    script.emit(f"sky130::guard_ring {width:.3f} {height:.3f} $ring")

    half = RING_METAL / 2
    script.paint("metal1", x0 - half, y0 - half, x1 + half, y0 + half)
    script.paint("metal1", x0 - half, y1 - half, x1 + half, y1 + half)
    script.paint("metal1", x0 - half, y0 - half, x0 + half, y1 + half)
    script.paint("metal1", x1 - half, y0 - half, x1 + half, y1 + half)
    contact = 0.085
    script.box(x0 + 0.5, y0 - contact, x1 - 0.5, y0 + contact)
    script.emit("sky130::mcon_draw horz")
    script.box(x0 + 0.5, y1 - contact, x1 - 0.5, y1 + contact)
    script.emit("sky130::mcon_draw horz")
    script.box(x0 - contact, y0 + 0.5, x0 + contact, y1 - 0.5)
    script.emit("sky130::mcon_draw vert")
    script.box(x1 - contact, y0 + 0.5, x1 + contact, y1 - 0.5)
    script.emit("sky130::mcon_draw vert")

    if tap_bar is not None:
        contact = 0.085
        script.paint(diff_type, x0, tap_bar - contact, x1, tap_bar + contact)
        script.paint("locali", x0, tap_bar - contact, x1, tap_bar + contact)
        script.paint(contact_type, x0 + 0.5, tap_bar - contact, x1 - 0.5, tap_bar + contact)

    # Tap stripes across the rows
    for x in stripes:
        contact = 0.085
        script.paint(diff_type, x - contact, y0, x + contact, y1)
        script.paint("locali", x - contact, y0, x + contact, y1)
        script.paint(contact_type, x - contact, y0 + 0.5, x + contact, y1 - 0.5)

    if array.polarity == "p":
        grow = NWELL_BEYOND_RING
        script.paint("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def _labels(script, array, buses, ring, bus_left):
    script.comment("Ports")
    for net in array.ports:
        if net == array.ring_net:
            x0, y0 = ring[0], ring[1]
            script.label(net, "metal1", x0 + 1.0, y0 - 0.1, x0 + 1.4, y0 + 0.1)
            continue
        y = max(y for name, y, _ in buses if name == net)
        script.label(net, "metal2", bus_left + 0.1, y - 0.15, bus_left + 0.5, y + 0.15)
