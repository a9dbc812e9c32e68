# ----------------------------------------------------------------------
# cells.py    input pair and load mirror of the amplifier
# ----------------------------------------------------------------------
from .matched import MatchedArray, Role


def _finger(devices, *names):
    shapes = {(devices[name].finger_w, devices[name].l, devices[name].polarity)
              for name in names}
    if len(shapes) != 1:
        raise ValueError(f"{' and '.join(names)} differ in finger size")
    return shapes.pop()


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


CELLS = {"input_pair": input_pair, "load_mirror": load_mirror}
