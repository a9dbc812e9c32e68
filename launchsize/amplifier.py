# ----------------------------------------------------------------------
# amplifier.py    Miller amplifier bias and loop from the tables
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .layout.capacitor import units
from .tables import TableError, pdk_root

# Roles of the amplifier's devices, drain gate source body
NETS = {
    "M1":  ("X",     "INN",   "TAIL",  "VSS"),
    "M2":  ("VA",    "INP",   "TAIL",  "VSS"),
    "M3":  ("X",     "X",     "VDD",   "VDD"),
    "M4":  ("VA",    "X",     "VDD",   "VDD"),
    "M5":  ("TAIL",  "IBIAS", "VSS",   "VSS"),
    "M6":  ("OUT",   "VA",    "VDD",   "VDD"),
    "M7":  ("OUT",   "IBIAS", "VSS",   "VSS"),
    "M8":  ("VA",    "VC",    "VZ",    "VZ"),
    "M9":  ("VC",    "IBIAS", "VSS",   "VSS"),
    "M10": ("VC",    "VC",    "VB",    "VB"),
    "M11": ("VB",    "VB",    "VDD",   "VDD"),
    "M12": ("IBIAS", "IBIAS", "VSS",   "VSS"),
    "M13": ("VA",    "VDD",   "VZ",    "VSS"),
}
# The replica that sets the gate of M13 (architecture 2.2): M15 mirrors M3
# into the diode M14, whose source VR is held at a copy of VA by the diode
# M16 (M6 scaled) and the sink M17 (a mirror of M12)
REPLICA_NETS = {
    "M13": ("VA",    "VG13",  "VZ",    "VSS"),
    "M14": ("VG13",  "VG13",  "VR",    "VSS"),
    "M15": ("VG13",  "X",     "VDD",   "VDD"),
    "M16": ("VR",    "VR",    "VDD",   "VDD"),
    "M17": ("VR",    "IBIAS", "VSS",   "VSS"),
}
FORMS = ("vdd", "replica", "series")
POLARITY = {"M3": "p", "M4": "p", "M6": "p", "M8": "p", "M10": "p", "M11": "p",
            "M15": "p", "M16": "p"}
TABLE_DEVICE = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
MODEL = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class AmplifierError(ValueError):
    pass


class ReplicaError(AmplifierError):
    """The replica cannot set the gate of M13 at this point."""


@dataclass(frozen=True)
class Condition:
    """One point of the operating range: process, temperature, supply and passives."""
    name: str
    process: str
    temp: float
    vdd: float
    passives: str = "nom"


@dataclass
class Transistor:
    name: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return POLARITY.get(self.name, "n")

    @property
    def model(self):
        return MODEL[self.polarity]


@dataclass
class Sizes:
    devices: dict
    cc_side: float          # MIM square, um
    form: str = "vdd"       # gate of M13: on VDD, or set by the replica M14 to M17
    vcm: float = None       # input common mode of the design, V (the engine's choice)
    poly: float = None      # series form: drawn length of the res_high_po_0p35 under M13, um

    def __getitem__(self, name):
        return self.devices[name]

    def nets(self, name):
        return nets(self.form, name)


def nets(form, name):
    """Drain, gate, source and body of one device in this form of M13's gate."""
    if form == "replica" and name in REPLICA_NETS:
        return REPLICA_NETS[name]
    return NETS[name]


# ----------------------------------------------------------------------
# Kit constants
# ----------------------------------------------------------------------
def _parameter(path, name):
    text = path.read_text()
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*({number})"
                      rf"(?:\s*\+\s*corner_factor\s*\*\s*({number}))?", text)
    if not match:
        raise AmplifierError(f"{path}: no parameter {name}")
    value = float(match.group(1))
    if match.group(2):
        value += float(match.group(2))
    return value


def _mim_constants(passives):
    """Capacitance per um2 (F) and the growth of each side (um) of cap_mim_m3_1."""
    if passives not in ("nom", "low", "high"):
        raise AmplifierError(f"passives {passives!r} must be nom, low or high")
    path = pdk_root() / f"sky130A/libs.tech/combined/continuous/parameters_cap_{passives}.spice"
    if not path.is_file():
        raise AmplifierError(f"no kit file {path}")
    return _parameter(path, "sw_cap_mim_ca"), _parameter(path, "sw_cap_mim_dw") * 1e6


def plate_capacitance(width, length, passives):
    """Capacitance in F of one cap_mim_m3_1 of W x L (um), at nom, low or high."""
    area, edge = _mim_constants(passives)
    return area * (width + edge) * (length + edge)


def mim_capacitance(side, passives):
    """Capacitance in F of a square cap_mim_m3_1 of this side (um)."""
    return plate_capacitance(side, side, passives)


def drawn_capacitance(side, passives):
    """Capacitance in F of Cc of this side (um) as the layout draws it, in equal units.
    Each plate grows by the kit's edge on every side, so four 20 um units hold
    more than one 40 um square."""
    count, width, length = units(side, side)
    return count * plate_capacitance(width, length, passives)


def mim_side(capacitance):
    """Side in um of the square MIM capacitor of this nominal capacitance (F)."""
    return brentq(lambda side: mim_capacitance(side, "nom") - capacitance, 1.0, 500.0)


def mismatch_constant(polarity):
    """Threshold matching constant of one device in V um, from the kit."""
    path = pdk_root() / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise AmplifierError(f"no kit file {path}")
    return _parameter(path, f"sw_mm_vth0_{MODEL[polarity]}") * 1e-6 * 1e6


# ----------------------------------------------------------------------
# Device bias
# ----------------------------------------------------------------------
@dataclass
class Bias:
    """One device at its operating point: per-um point of the tables and totals."""
    device: Transistor
    point: object
    vgs: float
    vds: float
    vsb: float

    @property
    def w(self):
        return self.device.w

    def total(self, name):
        return getattr(self.point, name) * self.device.w

    @property
    def id(self):
        return self.total("id")

    @property
    def gm(self):
        return self.total("gm")

    @property
    def gds(self):
        return self.total("gds")

    @property
    def vdsat(self):
        return self.point.vdsat

    @property
    def margin(self):
        """VDS above the saturation voltage, V."""
        return self.vds - self.point.vdsat


def _vgs_for(table, l, current, vds, vsb, diode=False):
    """VGS at which a device of length l carries this current per um."""
    def error(vgs):
        return math.log(table.current(l, vgs, vgs if diode else vds, vsb)) - math.log(current)

    low, high = 0.02, float(table.vgs[-1])
    if diode:
        high = min(high, float(VDS_TOP))
    if error(low) > 0 or error(high) < 0:
        raise AmplifierError(f"{table.kind.name} at {table.corner.name}: {current * 1e6:.4g} uA/um "
                             f"at L {l:g} is outside the table")
    return brentq(error, low, high, xtol=1e-6)


VDS_TOP = 1.2


def _bias(device, table, vgs, vds, vsb):
    try:
        point = table.at_vgs(device.l, vgs, vds, vsb)
    except TableError as error:
        raise AmplifierError(f"{device.name}: {error}") from error
    return Bias(device, point, vgs, vds, vsb)


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
@dataclass
class OperatingPoint:
    condition: Condition
    devices: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    g8: float = 0.0
    g13: float = 0.0        # M13's branch, with the poly in the series form
    g13_channel: float = 0.0
    poly_ohms: float = 0.0
    chain_current: float = 0.0
    replica_current: float = 0.0
    systematic_offset: float = 0.0
    form: str = "vdd"


def operating_point(sizes, tables, condition, vcm, ibias):
    """Bias of every device with the follower holding OUT at VCM."""
    vdd = condition.vdd
    n, p = tables["n"], tables["p"]
    for polarity, table in (("n", n), ("p", p)):
        if table.kind.polarity != polarity or table.kind.name != TABLE_DEVICE[polarity]:
            raise AmplifierError(f"{condition.name}: the {polarity} table is of {table.kind.name}, "
                                 f"not {TABLE_DEVICE[polarity]} (polarity {polarity})")
    d = sizes.devices
    if sizes.form not in FORMS:
        raise AmplifierError(f"form {sizes.form!r} of M13's gate is not one of {', '.join(FORMS)}")
    op = OperatingPoint(condition, form=sizes.form)
    nodes = op.nodes
    nodes.update(VDD=vdd, OUT=vcm, INP=vcm, INN=vcm)

    # Reference diode and the mirrors that are fixed by the output
    unit = d["M12"]
    vbias = _vgs_for(n, unit.l, ibias / unit.w, 0.0, 0.0, diode=True)
    nodes["IBIAS"] = vbias
    op.devices["M12"] = _bias(unit, n, vbias, vbias, 0.0)
    op.devices["M7"] = _bias(d["M7"], n, vbias, vcm, 0.0)
    sink = op.devices["M7"].id

    # Second stage: M6 carries the sink's current with OUT at VCM
    vsg6 = _vgs_for(p, d["M6"].l, sink / d["M6"].w, vdd - vcm, 0.0)
    op.devices["M6"] = _bias(d["M6"], p, vsg6, vdd - vcm, 0.0)
    nodes["VA"] = vdd - vsg6

    # First stage: the tail node at which the pair carries what M5 sinks
    def first_stage(tail):
        m5 = _bias(d["M5"], n, vbias, tail, 0.0)
        half = m5.id / 2
        vsg3 = _vgs_for(p, d["M3"].l, half / d["M3"].w, 0.0, 0.0, diode=True)
        x = vdd - vsg3
        m1 = _bias(d["M1"], n, vcm - tail, min(max(x - tail, 0.0), VDS_TOP), tail)
        return m5, half, vsg3, x, m1

    def excess(tail):
        m5, half, _, _, m1 = first_stage(tail)
        return m1.id - half

    top = vcm - 0.05
    if excess(0.02) <= 0 or excess(top) >= 0:
        raise AmplifierError(f"{condition.name}: the input pair and its tail have no operating point")
    tail = brentq(excess, 0.02, top, xtol=1e-7)
    m5, half, vsg3, x, _ = first_stage(tail)
    vgs1 = vcm - tail
    nodes["TAIL"], nodes["X"] = tail, x
    op.devices["M5"] = m5
    op.devices["M3"] = _bias(d["M3"], p, vsg3, vsg3, 0.0)
    op.devices["M1"] = _bias(d["M1"], n, vgs1, x - tail, tail)
    if nodes["VA"] - tail < 0 or x - tail < 0:
        raise AmplifierError(f"{condition.name}: the input pair has no drain voltage left "
                             f"(VA {nodes['VA']:.3f} V, X {x:.3f} V, tail {tail:.3f} V)")
    op.devices["M2"] = _bias(d["M2"], n, vgs1, nodes["VA"] - tail, tail)
    op.devices["M4"] = _bias(d["M4"], p, vsg3, vsg6, 0.0)

    # M4 and M2 disagree by the systematic offset, referred to the input
    op.systematic_offset = (op.devices["M4"].id - half) / op.devices["M1"].gm

    # Bias chain M11, M10, M9: the current at which M9 takes what the diodes leave
    def chain(current):
        vsg11 = _vgs_for(p, d["M11"].l, current / d["M11"].w, 0.0, 0.0, diode=True)
        vsg10 = _vgs_for(p, d["M10"].l, current / d["M10"].w, 0.0, 0.0, diode=True)
        return vsg11, vsg10, vdd - vsg11 - vsg10

    def balance(current):
        vc = chain(current)[2]
        if vc <= 0:
            return -current
        return _bias(d["M9"], n, vbias, vc, 0.0).id - current

    ceiling = _bias(d["M9"], n, vbias, VDS_TOP, 0.0).id * 1.2
    floor = 0.05 * ibias
    if balance(floor) <= 0:
        raise AmplifierError(f"{condition.name}: the bias chain of M10 and M11 does not fit below VDD")
    current = brentq(balance, floor, ceiling, xtol=1e-12)
    vsg11, vsg10, vc = chain(current)
    op.chain_current = current
    nodes["VB"], nodes["VC"] = vdd - vsg11, vc
    op.devices["M11"] = _bias(d["M11"], p, vsg11, vsg11, 0.0)
    op.devices["M10"] = _bias(d["M10"], p, vsg10, vsg10, 0.0)
    op.devices["M9"] = _bias(d["M9"], n, vbias, vc, 0.0)

    # Nulling pair at VDS = 0: M8 from VC, M13 from VDD or from the replica,
    # with its body on VSS
    va = nodes["VA"]
    nodes["VZ"] = va
    vsg8 = va - vc
    op.devices["M8"] = _bias(d["M8"], p, max(vsg8, 0.0), 0.0, 0.0)
    op.g8 = d["M8"].w * p.triode(d["M8"].l, max(vsg8, 0.0), 0.0)
    gate13 = vdd
    if sizes.form == "replica":
        try:
            gate13 = replica(op, d, tables, vbias, vsg3)
        except TableError as error:
            raise ReplicaError(f"{condition.name}: replica: {error}") from error
    try:
        op.devices["M13"] = _bias(d["M13"], n, max(gate13 - va, 0.0), 0.0, va)
        op.g13 = d["M13"].w * n.triode(d["M13"].l, max(gate13 - va, 0.0), va)
    except (TableError, AmplifierError) as error:
        raise AmplifierError(f"M13: {error}") from error
    op.g13_channel = op.g13

    # Series form: the poly under M13 carries no DC current, so M13 keeps its
    # bias and the branch conductance is that of the two in series. The
    # loop takes M13's capacitances on VZ, since the poly's few kOhm are
    # small beside them up to the UGF
    if sizes.form == "series":
        if "poly" not in tables:
            raise AmplifierError(f"{condition.name}: no table of the poly resistor")
        if not sizes.poly or sizes.poly <= 0:
            raise AmplifierError("the series form has no length of poly")
        try:
            op.poly_ohms = tables["poly"].resistance(sizes.poly, condition)
        except TableError as error:
            raise AmplifierError(f"poly: {error}") from error
        op.g13 = 1 / (1 / op.g13 + op.poly_ohms) if op.g13 > 0 else 0.0
    return op


def replica(op, d, tables, vbias, vsg3):
    """Bias of M14 to M17 and the gate voltage of M13 that they set.

    M15 (gate on X) mirrors the current of M3 into the diode M14, whose
    source VR sits where the sink M17 takes what M14 and the diode M16
    bring. The gate of M13 is VR + VGS14. Refused with ReplicaError where
    that gate would sit above VDD or where M15 leaves saturation."""
    n, p = tables["n"], tables["p"]
    vdd, name = op.condition.vdd, op.condition.name
    m14, m15, m16, m17 = d["M14"], d["M15"], d["M16"], d["M17"]

    def source(current):
        def balance(vr):
            sink = m17.w * n.current(m17.l, vbias, vr, 0.0)
            diode = m16.w * p.current(m16.l, vdd - vr, vdd - vr, 0.0)
            return sink - current - diode
        low, high = max(0.02, vdd - VDS_TOP + 1e-6), min(vdd - 0.02, VDS_TOP)
        if balance(low) >= 0 or balance(high) <= 0:
            raise ReplicaError(f"{name}: the sink M17 cannot hold VR with {current * 1e6:.3g} uA "
                               "from M14")
        return brentq(balance, low, high, xtol=1e-7)

    def gate(current):
        vr = source(current)
        return vr, vr + _vgs_for(n, m14.l, current / m14.w, 0.0, vr, diode=True)

    # The mirror's own current, at the source-drain voltage of M3
    nominal = m15.w * p.current(m15.l, vsg3, vsg3, 0.0)
    vr, needed = gate(nominal)
    if needed > vdd:
        raise ReplicaError(f"{name}: the replica would set the gate of M13 at {needed:.3f} V, "
                           f"above VDD {vdd:.3f} V")

    def excess(current):
        vsd = vdd - gate(current)[1]
        if vsd <= 0:
            return -current
        return m15.w * p.current(m15.l, vsg3, vsd, 0.0) - current

    # Channel-length modulation moves the current by a few percent about
    # the mirror's own; the bracket widens until it holds the root
    high = nominal
    while excess(high) > 0:
        high *= 1.05
        if high > 2 * nominal:
            raise ReplicaError(f"{name}: no current of M15 up to twice its mirror's balances "
                               "the replica")
    current = brentq(excess, 0.2 * nominal, high, xtol=1e-13)
    vr, vg13 = gate(current)
    m15_bias = _bias(m15, p, vsg3, vdd - vg13, 0.0)
    if m15_bias.margin < 0:
        raise ReplicaError(f"{name}: M15 is out of saturation (VSD {vdd - vg13:.3f} V, "
                           f"VDSsat {m15_bias.vdsat:.3f} V)")
    op.nodes["VR"], op.nodes["VG13"] = vr, vg13
    op.devices["M14"] = _bias(m14, n, vg13 - vr, vg13 - vr, vr)
    op.devices["M15"] = m15_bias
    op.devices["M16"] = _bias(m16, p, vdd - vr, vdd - vr, 0.0)
    op.devices["M17"] = _bias(m17, n, vbias, vr, 0.0)
    op.replica_current = op.devices["M17"].id
    return vg13


# ----------------------------------------------------------------------
# Small-signal loop of the unity follower
# ----------------------------------------------------------------------
# Loop nodes; every other net is an AC ground. OUT drives INN through the
# probe, a zero-volt source whose current is the last unknown.
LOOP_NODES = ("X", "TAIL", "VA", "VZ", "OUT", "INN")


def _stamp(matrix, nodes, a, b, value):
    ia, ib = nodes.get(a), nodes.get(b)
    if ia is not None:
        matrix[ia, ia] += value
    if ib is not None:
        matrix[ib, ib] += value
    if ia is not None and ib is not None:
        matrix[ia, ib] -= value
        matrix[ib, ia] -= value


def _transconductance(matrix, nodes, out_a, out_b, in_a, in_b, value):
    """Current value * v(in_a, in_b) from out_a to out_b through the device."""
    for out, sign_out in ((out_a, 1.0), (out_b, -1.0)):
        row = nodes.get(out)
        if row is None:
            continue
        for net, sign_in in ((in_a, 1.0), (in_b, -1.0)):
            column = nodes.get(net)
            if column is not None:
                matrix[row, column] += sign_out * sign_in * value


# Places of the nulling branches whose extracted resistance the loop takes:
# one finger of M8, one of M13, and the two heads of the series poly
TERMINALS = ("M8", "M13", "RP")


def nulling_branches(op, terminals=None):
    """Conductance of the M8 and M13 branches between VA and VZ, in series
    with what the layout puts in them.

    terminals gives the extracted resistance, in ohms, of the drain and
    source of one finger of M8 ("M8") and of M13 ("M13"), and of both heads
    of the series poly ("RP").
    """
    terminals = terminals or {}
    g8, g13 = op.g8, op.g13
    if g8 > 0:
        g8 = 1 / (1 / g8 + terminals.get("M8", 0.0) / op.devices["M8"].device.fingers)
    if g13 > 0:
        heads = terminals.get("RP", 0.0) if op.form == "series" else 0.0
        g13 = 1 / (1 / g13 + terminals.get("M13", 0.0) / op.devices["M13"].device.fingers + heads)
    return g8, g13


def loop_matrices(op, cc, cl, wiring=None, terminals=None):
    """Conductance and capacitance of the follower with its probe.

    wiring maps pairs of loop nodes (or a node and "ground") to the
    extracted capacitance between them, in farads; terminals is the
    resistance of the nulling branches (nulling_branches).
    """
    nodes = {name: index for index, name in enumerate(LOOP_NODES)}
    size = len(nodes) + 1
    g, c = np.zeros((size, size)), np.zeros((size, size))

    branches = dict(zip(("M8", "M13"), nulling_branches(op, terminals)))
    for name, bias in op.devices.items():
        drain, gate, source, body = nets(op.form, name)
        if name in branches:
            _stamp(g, nodes, drain, source, branches[name])
        else:
            _transconductance(g, nodes, drain, source, gate, source, bias.gm)
            _transconductance(g, nodes, drain, source, body, source, bias.total("gmb"))
            _stamp(g, nodes, drain, source, bias.gds)
        # Full capacitance matrix: transcapacitances, overlaps and junctions
        matrix = bias.point.capacitances() * bias.w
        for row, net_row in enumerate((drain, gate, source, body)):
            index_row = nodes.get(net_row)
            if index_row is None:
                continue
            for column, net_column in enumerate((drain, gate, source, body)):
                index_column = nodes.get(net_column)
                if index_column is not None:
                    c[index_row, index_column] += matrix[row, column]
    _stamp(c, nodes, "VZ", "OUT", cc)
    _stamp(c, nodes, "OUT", "VSS", cl)
    for (first, second), value in (wiring or {}).items():
        _stamp(c, nodes, first, second, value)

    # Probe from INN to OUT
    probe = size - 1
    for net, sign in (("INN", 1.0), ("OUT", -1.0)):
        g[nodes[net], probe] += sign
        g[probe, nodes[net]] += sign
    return nodes, g, c


@dataclass
class Loop:
    gain_db: float
    ugf: float
    pm: float
    poles: np.ndarray
    frequencies: np.ndarray
    response: np.ndarray


def loop_gain(op, cc, cl, frequencies=None, wiring=None, terminals=None):
    """Loop gain of the follower by double injection at the probe, and its figures."""
    nodes, g, c = loop_matrices(op, cc, cl, wiring, terminals)
    if frequencies is None:
        frequencies = np.logspace(0, 10, 1001)
    probe = len(g) - 1
    out, inn = nodes["OUT"], nodes["INN"]
    voltage, current = np.zeros(len(g)), np.zeros(len(g))
    voltage[probe] = 1.0
    current[out] = 1.0

    matrices = g[None, :, :] + 2j * np.pi * frequencies[:, None, None] * c[None, :, :]
    first = np.linalg.solve(matrices, np.broadcast_to(voltage, (len(frequencies), len(g)))[..., None])[..., 0]
    second = np.linalg.solve(matrices, np.broadcast_to(current, (len(frequencies), len(g)))[..., None])[..., 0]
    tv = -first[:, out] / first[:, inn]
    # The probe's branch current flows from INN to OUT; the feedback is its negative
    feedback = -second[:, probe]
    ti = (1 - feedback) / feedback
    response = (tv * ti - 1) / (tv + ti + 2)

    magnitude = np.abs(response)
    gain_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] <= 1.0 or not len(below):
        raise AmplifierError(f"{op.condition.name}: the loop gain never crosses unity")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    ugf = math.exp(math.log(frequencies[lower]) + fraction * math.log(frequencies[upper] / frequencies[lower]))
    phase = np.unwrap(np.angle(response))
    pm = 180.0 + math.degrees(phase[lower] + fraction * (phase[upper] - phase[lower]))

    # Natural frequencies of the closed follower, in Hz
    size = len(g) - 1
    reduced_g, reduced_c = g[:size, :size].copy(), c[:size, :size]
    reduced_g[inn, inn] += 1e3
    reduced_g[inn, out] -= 1e3
    eigen = np.linalg.eigvals(np.linalg.solve(reduced_c + 1e-24 * np.eye(size), -reduced_g))
    poles = np.sort(np.abs(eigen.real[eigen.real < 0])) / (2 * np.pi)
    return Loop(gain_db, ugf, pm, poles, frequencies, response)
