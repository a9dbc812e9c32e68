# ----------------------------------------------------------------------
# cells.py    layout cells of the amplifier
# ----------------------------------------------------------------------
from .capacitor import miller_cap
from .magic import Drawn
from .matched import MatchedArray, Role, draw, instances
from .nulling import nulling


def _finger(devices, *names):
    shapes = {(devices[name].finger_w, devices[name].l, devices[name].polarity)
              for name in names}
    if len(shapes) != 1:
        raise ValueError(f"{' and '.join(names)} differ in finger size")
    return shapes.pop()


def interleave(counts):
    """One row of unit letters, mirror-symmetric about its centre.

    Each letter with an even count puts half its units in each half, spread
    evenly. Letters with an odd count are paired, and each pair takes the
    two places next to the centre; a single one left over takes the centre.
    """
    if any(count < 1 for count in counts.values()):
        raise ValueError("every letter needs at least one unit")
    odd = sorted(letter for letter, count in counts.items() if count % 2)
    halves = {letter: count // 2 for letter, count in counts.items() if count >= 2}
    slots = sum(halves.values())
    ideal = sorted(((index + 0.5) * slots / count, letter)
                   for letter, count in halves.items() for index in range(count))
    half = "".join(letter for _, letter in ideal)
    inner_left = "".join(odd[0::2][:len(odd) // 2])
    inner_right = "".join(reversed(odd[1::2][:len(odd) // 2]))
    centre = odd[-1] if len(odd) % 2 else ""
    return half + inner_left + centre + inner_right + half[::-1]


# ----------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------
def input_pair(devices):
    width, length, polarity = _finger(devices, "M1", "M2")
    if polarity != "n" or devices["M1"].fingers != 4:
        raise ValueError("input_pair draws two rows of four nfet fingers")
    # Common centroid, ABBA over BAAB, a dummy at each row end. The bus order
    # of the lower row is that of the upper one with A and B exchanged, so
    # that either drain and either gate has one near and one far bus.
    return MatchedArray(
        cell="input_pair", polarity="n", width=width, length=length,
        rows=["DABBAD", "DBAABD"],
        roles={"A": Role("M1", gate="INN", drain="D1", source="TAIL"),
               "B": Role("M2", gate="INP", drain="D2", source="TAIL")},
        ring_net="VSS",
        gate_buses=[["INN", "INP"], ["INP", "INN"]],
        channel_buses=[["D1", "D2", "TAIL"], ["D2", "D1", "TAIL"]],
        ports=["D1", "D2", "INN", "INP", "TAIL", "VSS"])


def load_mirror(devices):
    width, length, polarity = _finger(devices, "M3", "M4")
    if polarity != "p" or devices["M3"].fingers != 4:
        raise ValueError("load_mirror draws one row of eight pfet fingers")
    # Interdigitated ABBA ABBA in one n-well, M3 is the diode. An n-tap
    # stripe between the halves keeps the middle of long fingers within
    # the 15 um latch-up distance (LU.3) of a tap.
    return MatchedArray(
        cell="load_mirror", polarity="p", width=width, length=length,
        rows=["DABBAABBAD"],
        roles={"A": Role("M3", gate="D1", drain="D1", source="VDD"),
               "B": Role("M4", gate="D1", drain="D2", source="VDD")},
        ring_net="VDD",
        gate_buses=[["D1"]],
        channel_buses=[["D1", "D2", "VDD"]],
        ports=["D1", "D2", "VDD"],
        tap_columns=(5,))


def bias_mirror(devices):
    names = ("M12", "M5", "M7", "M9")
    width, length, polarity = _finger(devices, *names)
    if polarity != "n":
        raise ValueError("bias_mirror draws nfet units")
    # Every device is a count of one unit finger, so each mirror ratio is a
    # ratio of counts. M12 and M9 take the two places at the centre.
    letters = {"A": "M12", "B": "M5", "C": "M7", "E": "M9"}
    pattern = "D" + interleave({letter: devices[name].fingers
                                for letter, name in letters.items()}) + "D"
    columns = len(pattern)
    return MatchedArray(
        cell="bias_mirror", polarity="n", width=width, length=length,
        rows=[pattern],
        roles={"A": Role("M12", gate="IBIAS", drain="IBIAS", source="VSS"),
               "B": Role("M5", gate="IBIAS", drain="TAIL", source="VSS"),
               "C": Role("M7", gate="IBIAS", drain="OUT", source="VSS"),
               "E": Role("M9", gate="IBIAS", drain="VC", source="VSS")},
        ring_net="VSS",
        gate_buses=[["IBIAS"]],
        channel_buses=[["IBIAS", "VC", "TAIL", "OUT", "VSS"]],
        ports=["IBIAS", "OUT", "TAIL", "VC", "VSS"],
        tap_columns=_stripes(columns, width))


def output_stage(devices):
    width, length, polarity = _finger(devices, "M6")
    m11 = devices["M11"]
    if polarity != "p" or m11.polarity != "p" or m11.l != length:
        raise ValueError("output_stage draws M6 and M11 as pfet of one length")
    if m11.fingers != 1:
        raise ValueError("output_stage draws M11 as one finger")
    # M11 sets VSG of the nulling chain to that of M6, so it sits at the
    # centroid of M6 with the same orientation, in the same well
    fingers = devices["M6"].fingers
    pattern = "D" + "A" * (fingers // 2) + "B" + "A" * (fingers - fingers // 2) + "D"
    return MatchedArray(
        cell="output_stage", polarity="p", width=width, length=length,
        rows=[pattern],
        roles={"A": Role("M6", gate="VA", drain="OUT", source="VDD"),
               "B": Role("M11", gate="VB", drain="VB", source="VDD", width=m11.w)},
        ring_net="VDD",
        gate_buses=[["VA", "VB"]],
        channel_buses=[["OUT", "VB", "VDD"]],
        ports=["OUT", "VA", "VB", "VDD"],
        tap_columns=_stripes(len(pattern), max(width, m11.w)))


def _stripes(columns, width):
    # A tap stripe every six columns keeps fingers taller than 10 um within
    # the latch-up distance of a tap
    if width <= 10 or columns <= 8:
        return ()
    return tuple(range(6, columns - 2, 6))


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
def _array_cell(build, title):
    def make(record):
        array = build(record.devices)
        script = draw(array)
        return Drawn(array.cell, title, array.ports, script,
                     instances(array, record.devices))
    return make


CELLS = {
    "input_pair":   _array_cell(input_pair, "NMOS input pair M1 and M2"),
    "load_mirror":  _array_cell(load_mirror, "PMOS load mirror M3 and M4"),
    "bias_mirror":  _array_cell(bias_mirror, "NMOS bias mirror M12, M5, M7 and M9"),
    "output_stage": _array_cell(output_stage, "PMOS output stage M6 and its VSG copy M11"),
    "nulling":      nulling,
    "miller_cap":   miller_cap,
}
