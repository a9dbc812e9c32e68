# ==========================================================================
# guard_ring_cases.py    Synthetic SKY130 layouts for the guard-ring check
# ==========================================================================

import random

import klayout.db as db

# --------------------------------------------------------------------------
# Layers and sizes (um)
# --------------------------------------------------------------------------

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
POLY_RES   = (66, 13)
LICON      = (66, 44)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
VIA        = (68, 44)
MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
VIA3       = (70, 44)
MET4       = (71, 20)
CAPM       = (89, 44)
NSDM       = (93, 44)
PSDM       = (94, 20)

DBU           = 0.001
GRID          = 0.005
CONTACT       = 0.17
DIFF_HALF     = 0.5
GATE_HALF     = 0.075
POLY_OVERHANG = 0.13
IMPLANT_OVER  = 0.125
WELL_OVER     = 0.18
RING_INNER    = 0.9
RING_WIDTH    = 0.3


def box(cell, spec, x1, y1, x2, y2):
    layer = cell.layout().layer(*spec)
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def square(cell, spec, x, y, size):
    box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, spec, text, x, y):
    layer = cell.layout().layer(*spec)
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def new_layout(top_name="TOP"):
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(top_name)


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


# --------------------------------------------------------------------------
# Device cell (one finger, W = 1 um, L = 0.15 um)
# --------------------------------------------------------------------------

def mos_cell(layout, kind, name):
    cell = layout.create_cell(name)
    implant = NSDM if kind == "NMOS" else PSDM
    half = DIFF_HALF

    box(cell, DIFF, -half, -half, half, half)
    box(cell, POLY, -GATE_HALF, -half - POLY_OVERHANG, GATE_HALF, half + POLY_OVERHANG)
    over = half + IMPLANT_OVER
    box(cell, implant, -over, -over, over, over)

    # source and drain contacts
    for x in (-0.3, 0.3):
        for y in (-0.25, 0.25):
            square(cell, LICON, x, y, CONTACT)
        box(cell, LI1, x - 0.085, -0.4, x + 0.085, 0.4)
    return cell


# --------------------------------------------------------------------------
# Tap ring with contacts, li1 and met1 (gap cut into the top tap bar)
# --------------------------------------------------------------------------

def ring_cell(layout, kind, name, inner=RING_INNER, gap=0.0):
    cell = layout.create_cell(name)
    implant = PSDM if kind == "p-tap" else NSDM
    outer = inner + RING_WIDTH
    middle = inner + RING_WIDTH / 2

    # tap bars
    box(cell, TAP, -outer, -outer, outer, -inner)
    box(cell, TAP, -outer, -inner, -inner, inner)
    box(cell, TAP, inner, -inner, outer, inner)
    if gap > 0:
        box(cell, TAP, -outer, inner, 0.0, outer)
        box(cell, TAP, gap, inner, outer, outer)
    else:
        box(cell, TAP, -outer, inner, outer, outer)

    # implant, li1 and met1 rings
    for spec, enlarge in ((implant, IMPLANT_OVER), (LI1, -0.02), (MET1, 0.0)):
        region = db.Region(db.DBox(-outer - enlarge, -outer - enlarge,
                                   outer + enlarge, outer + enlarge).to_itype(DBU))
        region -= db.Region(db.DBox(-inner + enlarge, -inner + enlarge,
                                    inner - enlarge, inner - enlarge).to_itype(DBU))
        cell.shapes(cell.layout().layer(*spec)).insert(region)

    # contacts clear of the gap
    steps = int(round(2 * middle / 0.5))
    positions = [-middle + index * 2 * middle / steps for index in range(steps + 1)]
    sites = set()
    for along in positions:
        for x, y in ((along, -middle), (along, middle), (-middle, along), (middle, along)):
            sites.add((round(x / GRID) * GRID, round(y / GRID) * GRID))
    for x, y in sorted(sites):
        if gap > 0 and abs(x) < 0.2 and abs(y - middle) < 0.01:
            continue
        square(cell, LICON, x, y, CONTACT)
        square(cell, MCON, x, y, CONTACT)
    return cell


def ring_label(cell, net, x, y, inner=RING_INNER, pin=False):
    middle = inner + RING_WIDTH / 2
    label(cell, MET1_PIN if pin else MET1_LABEL, net, x, y - middle)


# --------------------------------------------------------------------------
# NMOS cases
# --------------------------------------------------------------------------

def nmos_in_ring(path, net="VSS", gap=0.0):
    layout, top = new_layout("nmos_ring")
    device = mos_cell(layout, "NMOS", "sky130_fd_pr__nfet_01v8_A1")
    ring = ring_cell(layout, "p-tap", "ptap_ring_A1", gap=gap)
    place(top, device, 0, 0)
    place(top, ring, 0, 0)
    ring_label(top, net, 0.0, 0.0)
    layout.write(str(path))
    return path


def nmos_bare(path):
    layout, top = new_layout("nmos_bare")
    place(top, mos_cell(layout, "NMOS", "sky130_fd_pr__nfet_01v8_B1"), 0, 0)
    layout.write(str(path))
    return path


def nmos_pair(path, bare_x, bare_first):
    """One ringed and one bare NMOS, 20 um apart, in the given order."""
    layout, top = new_layout("nmos_pair")
    ringed = mos_cell(layout, "NMOS", "sky130_fd_pr__nfet_01v8_RING")
    bare = mos_cell(layout, "NMOS", "sky130_fd_pr__nfet_01v8_BARE")
    ring = ring_cell(layout, "p-tap", "ptap_ring_C1")
    ringed_x = 20.0 - bare_x

    def put_ringed():
        place(top, ringed, ringed_x, 0)
        place(top, ring, ringed_x, 0)
        ring_label(top, "VSS", ringed_x, 0.0)

    def put_bare():
        place(top, bare, bare_x, 0)

    for step in ((put_bare, put_ringed) if bare_first else (put_ringed, put_bare)):
        step()
    layout.write(str(path))
    return path


# --------------------------------------------------------------------------
# PMOS cases
# --------------------------------------------------------------------------

def pmos_in_ring(path, net="VDD"):
    layout, top = new_layout("pmos_ring")
    place(top, mos_cell(layout, "PMOS", "sky130_fd_pr__pfet_01v8_A1"), 0, 0)
    place(top, ring_cell(layout, "n-tap", "ntap_ring_A1"), 0, 0)
    well = RING_INNER + RING_WIDTH + WELL_OVER
    box(top, NWELL, -well, -well, well, well)
    if net:
        ring_label(top, net, 0.0, 0.0, pin=True)
    layout.write(str(path))
    return path


def pmos_ring_other_well(path):
    """PMOS in its own well, n-tap ring in a separate ring-shaped well around it."""
    layout, top = new_layout("pmos_split_well")
    inner = 2.0
    place(top, mos_cell(layout, "PMOS", "sky130_fd_pr__pfet_01v8_B1"), 0, 0)
    place(top, ring_cell(layout, "n-tap", "ntap_ring_B1", inner=inner), 0, 0)

    device_well = DIFF_HALF + WELL_OVER + 0.02
    box(top, NWELL, -device_well, -device_well, device_well, device_well)
    outer_well = db.Region(db.DBox(-2.5, -2.5, 2.5, 2.5).to_itype(DBU))
    outer_well -= db.Region(db.DBox(-1.8, -1.8, 1.8, 1.8).to_itype(DBU))
    top.shapes(layout.layer(*NWELL)).insert(outer_well)

    ring_label(top, "VDD", 0.0, 0.0, inner=inner)
    layout.write(str(path))
    return path


def pmos_two_wells(path, joined=False, poly=None):
    """Two PMOS, each in its own well and ring (VB and VZ), 10 um apart.

    poly "wire" joins the two rings by a poly strip, poly "resistor" does
    the same with the resistor marker over the middle of the strip.
    """
    layout, top = new_layout("pmos_two_wells")
    well = RING_INNER + RING_WIDTH + WELL_OVER
    for index, (net, x) in enumerate((("VB", 0.0), ("VZ", 10.0))):
        place(top, mos_cell(layout, "PMOS", f"sky130_fd_pr__pfet_01v8_{net}"), x, 0)
        place(top, ring_cell(layout, "n-tap", f"ntap_ring_{net}"), x, 0)
        box(top, NWELL, x - well, -well, x + well, well)
        ring_label(top, net, x, 0.0, pin=True)
    if joined:
        box(top, NWELL, well - 0.1, -0.5, 10.0 - well + 0.1, 0.5)
    if poly:
        box(top, POLY, 2.0, -0.2, 8.0, 0.2)
        for x, li_from, li_to in ((2.2, 1.0, 2.35), (7.8, 7.65, 9.0)):
            square(top, LICON, x, 0.0, CONTACT)
            box(top, LI1, li_from, -0.2, li_to, 0.2)
        if poly == "resistor":
            box(top, POLY_RES, 3.0, -0.2, 7.0, 0.2)
    layout.write(str(path))
    return path


def pmos_under_mim(path, contact_on_plate=True):
    """PMOS whose ring (VZ) is the bottom plate of a MIM; the top plate is OUT.

    With contact_on_plate, via 3 lands on the MIM's top plate as in the
    kit's device; otherwise on bare metal 3, which joins the two nets.
    """
    layout, top = new_layout("pmos_under_mim")
    place(top, mos_cell(layout, "PMOS", "sky130_fd_pr__pfet_01v8_A1"), 0, 0)
    place(top, ring_cell(layout, "n-tap", "ntap_ring_A1"), 0, 0)
    well = RING_INNER + RING_WIDTH + WELL_OVER
    box(top, NWELL, -well, -well, well, well)
    ring_label(top, "VZ", 0.0, 0.0, pin=True)

    # ring -> metal 2 -> metal 3 plate to the right of the well
    middle = RING_INNER + RING_WIDTH / 2
    square(top, VIA, middle, 0.0, 0.15)
    box(top, MET2, middle - 0.2, -0.2, 6.0, 0.2)
    square(top, VIA2, 5.5, 0.0, 0.2)
    box(top, MET3, 5.0, -3.0, 12.0, 3.0)
    if contact_on_plate:
        box(top, CAPM, 6.0, -2.0, 11.0, 2.0)
    square(top, VIA3, 8.5, 0.0, 0.2)
    box(top, MET4, 8.0, -0.5, 16.0, 0.5)

    # top plate brought out to a labelled metal 3 pad
    square(top, VIA3, 15.5, 0.0, 0.2)
    box(top, MET3, 14.5, -1.0, 16.5, 1.0)
    label(top, MET3_LABEL, "OUT", 15.5, 0.0)
    layout.write(str(path))
    return path


# --------------------------------------------------------------------------
# Inputs that cannot be checked
# --------------------------------------------------------------------------

def no_devices(path):
    layout, top = new_layout("no_devices")
    place(top, ring_cell(layout, "p-tap", "ptap_ring_D1"), 0, 0)
    ring_label(top, "VSS", 0.0, 0.0)
    layout.write(str(path))
    return path


def random_bytes(path, size=4096, seed=1):
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def truncated(path, source):
    data = source.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
