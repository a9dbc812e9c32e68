# ----------------------------------------------------------------------
# capacitor.py    Miller capacitor Cc as MIM units
# ----------------------------------------------------------------------
from math import ceil, isqrt

from .magic import GRID_UM, Drawn, Script, internal

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# ----------------------------------------------------------------------
# Unit geometry of the kit's generator
# ----------------------------------------------------------------------
# The generator centres its bounding box, not the capm plate, on the
# origin of the unit. These figures were read off the GDS that it writes
# for a 20 x 20 unit, and cells of 24.2 x 22.5 and 30 x 30 units drawn
# with them pass DRC and LVS.
PLATE_OFFSET  = -0.73     # capm centre from the unit's origin, in x
BOTTOM_MARGIN = 0.2       # metal3 beyond capm on the west, north and south
BOTTOM_TAB    = 1.66      # metal3 beyond capm on the east, under its contact
COLUMN_GAP    = 1.2       # the generator's end_spacing
ROW_GAP       = 1.2       # the generator's cap_spacing

LINK_WIDTH    = 2.0
BUS_WIDTH     = 2.0
BUS_GAP       = 1.2       # from a capm edge to the bus beyond it
LARGEST       = 30.0
ROW_UNITS     = 4         # units side by side, as wide as the output stage
SMALLEST      = 2.0


def units(width, length, largest=LARGEST, smallest=SMALLEST):
    """Fewest equal plates of exactly the area W x L: (count, w, l) in um.

    Every side lies on Magic's grid between smallest and largest. Of the
    plates for that count, the squarest is taken, with its longer side
    along the longer side of W x L.
    """
    if width <= 0 or length <= 0:
        raise ValueError(f"Cc of {width:g} x {length:g} um is not a positive size")
    area = internal(width) * internal(length)
    high = internal(largest)
    low = internal(smallest)

    for count in range(max(1, ceil(area / high ** 2)), area // low ** 2 + 1):
        if area % count:
            continue
        plate = area // count
        for short in range(isqrt(plate), low - 1, -1):
            if plate % short:
                continue
            long = plate // short
            if long > high:
                break
            sides = (long, short) if width >= length else (short, long)
            return count, *(round(side * GRID_UM, 3) for side in sides)
    raise ValueError(f"Cc of {width:g} x {length:g} um does not split into equal "
                     f"plates of {smallest:g} to {largest:g} um on the "
                     f"{GRID_UM:g} um grid")


def unit_name(width, length):
    return f"mim_unit_{width:g}_{length:g}".replace(".", "p")


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def miller_cap(record):
    script = Script("miller_cap")
    script.emit("drc off")
    script.emit("snap internal")
    count, width, length, _ = draw_miller_cap(script, record.capacitor, ROW_UNITS)

    script.comment("Write")
    script.emit("gds write miller_cap")
    script.emit("quit -noprompt")

    instances = [f"XCC{number} VZ OUT {MODEL} W={width:g} L={length:g}"
                 for number in range(1, count + 1)]
    return Drawn("miller_cap", f"Miller capacitor Cc, {count} MIM units",
                 ["VZ", "OUT"], script, instances)


def draw_miller_cap(script, capacitor, columns=None):
    """Draw the cell into a script and save it.

    The units stand in a square array unless columns is given. Returns the
    count and size of the units and the plan of the cell in its
    own um: the outline, the bottom plates' metal 3 sheet and the OUT
    (metal 3) and VZ (metal 4) buses, each as x0, y0, x1, y1.
    """
    if capacitor.model != MODEL:
        raise ValueError(f"miller_cap draws {MODEL}, not {capacitor.model}")
    count, width, length = units(capacitor.w, capacitor.l)
    columns = min(columns or ceil(count ** 0.5), count)
    rows = ceil(count / columns)
    pitch_x = width + BOTTOM_MARGIN + BOTTOM_TAB + COLUMN_GAP
    pitch_y = length + 2 * BOTTOM_MARGIN + ROW_GAP
    half_w = width / 2
    half_l = length / 2

    # Plate centres, rows from the top, a short row at the bottom
    plates = []
    for index in range(count):
        row, column = divmod(index, columns)
        plates.append((column * pitch_x, (rows - 1 - row) * pitch_y))

    unit = unit_name(width, length)
    script.comment("Unit from the kit's generator")
    script.emit(f"load {unit} -force")
    script.emit("box values 0 0 0 0")
    script.emit(f"set parameters [dict merge [sky130::{MODEL}_defaults] "
                f"{{w {width:g} l {length:g} nx 1 ny 1}}]")
    script.emit(f"sky130::{MODEL}_draw $parameters")
    script.emit(f"save {unit}")

    script.comment("Units")
    script.emit("load miller_cap -force")
    script.emit("snap internal")
    for number, (x, y) in enumerate(plates, start=1):
        script.emit(f"getcell {unit} 0 child 0 0 parent "
                    f"{internal(x - PLATE_OFFSET)} {internal(y)}")
        script.emit(f"identify CC{number}")

    # Bottom plates as one sheet, with the OUT bus below it
    west = -half_w - BOTTOM_MARGIN
    east = (columns - 1) * pitch_x + half_w + BOTTOM_TAB
    south = -half_l
    north = (rows - 1) * pitch_y + half_l
    out_bus = (south - BUS_GAP - BUS_WIDTH, south - BUS_GAP)
    script.comment("Bottom plates")
    script.paint("metal3", west, out_bus[0], east, north + BOTTOM_MARGIN)

    # Top plates joined down each column, with the VZ bus above them
    vz_bus = (north + BUS_GAP, north + BUS_GAP + BUS_WIDTH)
    script.comment("Top plates")
    for column in range(columns):
        x = column * pitch_x
        lowest = min(y for px, y in plates if px == x)
        script.paint("metal4", x - LINK_WIDTH / 2, lowest, x + LINK_WIDTH / 2, vz_bus[0])
    script.paint("metal4", west, vz_bus[0], east, vz_bus[1])

    script.comment("Ports")
    script.label("VZ", "metal4", west + 0.5, vz_bus[0] + 0.5, west + 1.5, vz_bus[1] - 0.5)
    script.label("OUT", "metal3", west + 0.5, out_bus[0] + 0.5, west + 1.5, out_bus[1] - 0.5)
    script.emit("select top cell")
    script.emit("save miller_cap")

    plan = {"outline": (west, out_bus[0], east, vz_bus[1]),
            "plate": (west, out_bus[0], east, north + BOTTOM_MARGIN),
            "OUT": (west, out_bus[0], east, out_bus[1]),
            "VZ": (west, vz_bus[0], east, vz_bus[1])}
    return count, width, length, plan
