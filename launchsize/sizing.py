# ----------------------------------------------------------------------
# sizing.py    gm/ID sizing of the Miller amplifier
# ----------------------------------------------------------------------
import csv
import json
import math
import multiprocessing
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from . import amplifier, resistors
from .amplifier import AmplifierError, Condition, Sizes, Transistor
from .limits import LimitsError, named_limits, passives
from .tables import DEVICES, TableCorner, TableError, load_table, workers

FORMAT = 1
CELL = "miller_opamp"
NVT = "nfet_03v3_nvt"


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Inputs:
    path: Path
    kit: str
    limits: object
    corners: tuple          # locked corners, as Condition
    crossings: tuple        # crossing points of architecture 6.5, as Condition
    table_points: tuple     # the tables' own crossings, which name their files
    cl: float
    vcm: float
    ibias: float
    margins: dict
    bias: dict
    nulling: dict
    gain_points: tuple = ()     # crossings where the search holds the gain as well
    pm_points: tuple = ()       # and where it holds the phase margin
    wiring: dict = None         # extracted capacitance between loop nodes, in farads
    terminals: dict = None      # extracted resistance in the nulling branches, in ohms


MARGINS = ("ugf", "gain_db", "pm_deg", "noise_nv", "offset_mv", "slew", "window_mv",
           "headroom4_mv", "margin9_mv", "margin15_mv", "pm_model_deg")


def _passives(entry, where):
    try:
        return passives(entry, where)
    except LimitsError as error:
        raise SizingError(str(error)) from error


def _number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} is not a number: {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{what} must be positive, not {value}")
    return float(value)


def load_inputs(design_path):
    """Design inputs, margins and corners, with the limits read from their own file."""
    design_path = Path(design_path)
    try:
        design = tomllib.loads(design_path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{design_path}: {error}") from error

    section = design.get("inputs", {})
    try:
        limits = named_limits(design_path, design)
    except LimitsError as error:
        raise SizingError(str(error)) from error

    corners = tuple(
        Condition(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                  _passives(entry, f"{limits.path}: corner {name}"))
        for name, entry in limits.corners.items())

    def points(entries, where):
        found = []
        for entry in entries:
            if not isinstance(entry, dict):
                raise SizingError(f"{design_path}: {where} entry {entry!r} is not a table")
            place = f"{design_path}: {where} {entry.get('name')!r}"
            missing = {"name", "process", "temp", "vdd"} - set(entry)
            if missing:
                raise SizingError(f"{place} lacks {', '.join(sorted(missing))}")
            found.append(Condition(entry["name"], entry["process"],
                                   _number(entry["temp"], f"{place} temp", positive=False),
                                   _number(entry["vdd"], f"{place} vdd"),
                                   _passives({"res": entry.get("passives", "nom"),
                                              "cap": entry.get("passives", "nom")}, place)))
        return tuple(found)

    table_points = points(design.get("tables", {}).get("crossing", []), "tables crossing")
    crossings = points(design.get("crossing", []), "crossing")
    names = [point.name for point in corners + crossings]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"{design_path}: crossing names a locked corner or another crossing: "
                          f"{', '.join(twice)}")

    def read(table, key, what):
        if key not in table:
            raise SizingError(f"{design_path}: {what} lacks {key}")
        return _number(table[key], f"{design_path}: {what} {key}")

    margins = {key: read(design.get("margins", {}), key, "[margins]") for key in MARGINS}
    bias = design.get("bias", {})
    nulling = design.get("nulling", {})
    for key in ("margin9_corners",):
        if not isinstance(bias.get(key), list) or not bias[key]:
            raise SizingError(f"{design_path}: [bias] lacks {key}")
        unknown = set(bias[key]) - {corner.name for corner in corners}
        if unknown:
            raise SizingError(f"{design_path}: [bias] {key} names no locked corner "
                              f"{', '.join(sorted(unknown))}")
    crossing_names = {point.name for point in crossings}
    headroom = nulling.get("headroom4_point")
    if not isinstance(headroom, str) or headroom not in crossing_names:
        raise SizingError(f"{design_path}: [nulling] headroom4_point names no crossing")
    if nulling.get("form", "vdd") not in amplifier.FORMS:
        raise SizingError(f"{design_path}: [nulling] form {nulling.get('form')!r} is not one of "
                          f"{', '.join(amplifier.FORMS)}")
    searched = nulling.get("search_points")
    if (not isinstance(searched, list) or not searched
            or not all(isinstance(name, str) and name in crossing_names for name in searched)):
        raise SizingError(f"{design_path}: [nulling] search_points must name crossings")

    def search_points(key):
        names = design.get("search", {}).get(key, [])
        if (not isinstance(names, list)
                or not all(isinstance(name, str) and name in crossing_names for name in names)
                or len(set(names)) != len(names)):
            raise SizingError(f"{design_path}: [search] {key} must name crossings, each once")
        return tuple(names)

    gain_points, pm_points = search_points("gain_points"), search_points("pm_points")

    # VCM is where steps 1 to 8 size the amplifier; the joint search then
    # moves it on the grid of VCM_STEP_MV, so it starts on that grid
    vcm = read(section, "vcm_v", "[inputs]")
    if abs(vcm * 1e3 / VCM_STEP_MV - round(vcm * 1e3 / VCM_STEP_MV)) > 1e-6:
        raise SizingError(f"{design_path}: [inputs] vcm_v {vcm:g} is not on the engine's grid of "
                          f"{VCM_STEP_MV} mV")
    low, high = BOUNDS["vcm_mv"]
    if not low <= round(vcm * 1e3) <= high:
        raise SizingError(f"{design_path}: [inputs] vcm_v {vcm:g} is outside the engine's range of "
                          f"{low / 1e3:g} to {high / 1e3:g} V")

    # A relative name is taken from the project root, as for the limits
    wiring = terminals = None
    if "wiring" in section:
        if not isinstance(section["wiring"], str):
            raise SizingError(f"{design_path}: [inputs] wiring is not a file name")
        summary = design_path.resolve().parent.parent / section["wiring"]
        wiring, terminals = load_wiring(summary), load_terminals(summary)

    return Inputs(
        path=design_path, kit=limits.kit, limits=limits, corners=corners, crossings=crossings,
        table_points=table_points,
        cl=read(section, "cl_pf", "[inputs]") * 1e-12,
        vcm=vcm,
        ibias=read(section, "ibias_ua", "[inputs]") * 1e-6,
        margins=margins, bias=bias, nulling=nulling, gain_points=gain_points, pm_points=pm_points,
        wiring=wiring, terminals=terminals)


def _summary(path, name, required):
    """One table of a wiring summary."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    table = data.get(name)
    if table is None and not required:
        return path, {}
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [{name}] table" if table is None
                          else f"{path}: [{name}] is not a table")
    if required and not table:
        raise SizingError(f"{path}: no [{name}] table")
    return path, table


def _not_negative(value, what):
    # A coupling under the summary's 0.01 fF is written as 0.00
    number = _number(value, what, positive=False)
    if number < 0:
        raise SizingError(f"{what} must not be negative, not {value}")
    return number


def load_wiring(path):
    """Pair capacitances of the loop's nodes from a wiring summary, in farads."""
    path, table = _summary(path, "capacitance_ff", required=True)
    known = set(amplifier.LOOP_NODES) | {"ground"}
    wiring = {}
    for key, value in table.items():
        names = key.split()
        if len(names) != 2 or not set(names) <= known or names[0] == names[1]:
            raise SizingError(f"{path}: {key!r} is not two nodes of the loop model "
                              f"({', '.join(sorted(known))})")
        farads = _not_negative(value, f"{path}: {key}") * 1e-15
        wiring[(names[0], "VSS" if names[1] == "ground" else names[1])] = farads
    return wiring


def load_terminals(path):
    """Resistance in the nulling branches from a wiring summary, in ohms; a
    summary without [terminal_ohm] gives none."""
    path, table = _summary(path, "terminal_ohm", required=False)
    terminals = {}
    for key, value in table.items():
        if key not in amplifier.TERMINALS:
            raise SizingError(f"{path}: [terminal_ohm] {key!r} is not one of "
                              f"{', '.join(amplifier.TERMINALS)}")
        terminals[key] = _not_negative(value, f"{path}: [terminal_ohm] {key}")
    return terminals


def load_corner_tables(folder, inputs):
    """Tables of the three devices at every locked corner and crossing, by point name.
    The locked corners and the tables' own crossings name the files; a
    crossing of architecture 6.5 takes the table of its process and
    temperature."""
    known = {}
    loaded = {}
    for point in inputs.corners + inputs.table_points + inputs.crossings:
        key = (point.process, point.temp)
        if key not in known:
            if point in inputs.crossings and point not in inputs.table_points:
                raise SizingError(f"crossing {point.name}: no table at {point.process}, "
                                  f"{point.temp:g} C; add it to [[tables.crossing]]")
            corner = TableCorner(point.name, point.process, point.temp)
            try:
                known[key] = {
                    "n": load_table(folder, "nfet_01v8_lvt", corner, inputs.kit),
                    "p": load_table(folder, "pfet_01v8_lvt", corner, inputs.kit),
                    "nvt": load_table(folder, NVT, corner, inputs.kit),
                }
            except TableError as error:
                raise SizingError(str(error)) from error
        loaded[point.name] = known[key]

    # The poly resistor of the series form, shared by every point
    try:
        poly = resistors.load(folder, inputs.kit)
    except TableError as error:
        if inputs.nulling.get("form") == "series":
            raise SizingError(str(error)) from error
        poly = None
    if poly is not None:
        loaded = {name: dict(found, poly=poly) for name, found in loaded.items()}
    return loaded


# ----------------------------------------------------------------------
# Figures of one design at one point
# ----------------------------------------------------------------------
@dataclass
class Prediction:
    point: Condition
    op: object = None
    loop: object = None
    figures: dict = field(default_factory=dict)
    error: str = ""


def noise_density(op, tables):
    """Input noise at 100 kHz in V/rtHz: the pair and the mirror referred by gm3/gm1."""
    total = 0.0
    for name, polarity in (("M1", "n"), ("M3", "p")):
        bias = op.devices[name]
        # The noise grid starts at VDS 0.2 V; in saturation the density
        # hardly moves with VDS, so down to 0.1 V the 0.2 V value stands
        vds = bias.vds if bias.vds < 0.1 else max(bias.vds, 0.2)
        point = tables[polarity].lookup(bias.device.l, bias.point.gm_id, vds, bias.vsb)
        density = (point.thermal_100k + point.flicker_100k) / bias.w
        if name == "M3":
            density *= (op.devices["M3"].gm / op.devices["M1"].gm) ** 2
        total += 2 * density
    return math.sqrt(total)


def offset_sigma(op):
    """Offset sigma in V from the kit's threshold mismatch of pair and mirror."""
    m1, m3 = op.devices["M1"].device, op.devices["M3"].device
    ratio = op.devices["M3"].gm / op.devices["M1"].gm
    pair = amplifier.mismatch_constant("n") / math.sqrt(m1.w * m1.l)
    mirror = amplifier.mismatch_constant("p") / math.sqrt(m3.w * m3.l)
    return math.sqrt(2) * math.sqrt(pair**2 + (ratio * mirror) ** 2)


def nvt_candidate(op, tables, width, length):
    """Overdrive and Rz gm6 of a native device with its gate on VDD in place of M13."""
    va, vdd = op.nodes["VA"], op.condition.vdd
    table = tables["nvt"]
    point = table.at_vgs(length, vdd - va, 0.0, va)
    conductance = width * table.triode(length, vdd - va, va)
    return vdd - va - point.vth, op.devices["M6"].gm / (op.g8 + conductance)


def predict(sizes, tables, point, inputs, nvt=None):
    """Every figure of predicted.csv at one point, or the reason there is none."""
    prediction = Prediction(point)
    if sizes.vcm is None:
        prediction.error = "the sizes carry no VCM"
        return prediction
    try:
        op = amplifier.operating_point(sizes, tables, point, sizes.vcm, inputs.ibias)
        cc = amplifier.drawn_capacitance(sizes.cc_side, point.passives)
        loop = amplifier.loop_gain(op, cc, inputs.cl, wiring=inputs.wiring,
                                   terminals=inputs.terminals)
    except (AmplifierError, TableError) as error:
        prediction.error = str(error)
        return prediction
    prediction.op, prediction.loop = op, loop

    d = op.devices
    figures = prediction.figures
    for name in sorted(d, key=lambda name: int(name[1:])):
        figures[f"gm_{name.lower()}_us"] = d[name].gm * 1e6
    idd = inputs.ibias + d["M5"].id + d["M7"].id + op.chain_current + op.replica_current
    try:
        noise = noise_density(op, tables)
    except TableError as error:
        prediction.error = f"noise: {error}"
        noise = float("nan")
    figures.update(
        gain_db=loop.gain_db,
        ugf_mhz=loop.ugf / 1e6,
        gbw_mhz=d["M1"].gm / (2 * math.pi * cc) / 1e6,
        pm_deg=loop.pm,
        noise_nv=noise * 1e9,
        idd_ua=idd * 1e6,
        slew_vus=min(d["M5"].id / cc, (d["M7"].id - d["M5"].id) / (inputs.cl + cc)) / 1e6,
        offset_mv=offset_sigma(op) * 1e3,
        systematic_mv=op.systematic_offset * 1e3,
        rz_kohm=1e-3 / (op.g8 + op.g13),
        rz_gm6=d["M6"].gm / (op.g8 + op.g13),
        share13=op.g13 / (op.g8 + op.g13),
        gds_m8_us=op.g8 * 1e6,
        gds_m13_us=op.g13_channel * 1e6,
        rpoly_kohm=op.poly_ohms * 1e-3,
        vb_va_mv=(op.nodes["VB"] - op.nodes["VA"]) * 1e3,
        margin9_mv=d["M9"].margin * 1e3,
        id10_error=op.chain_current / (d["M9"].device.w / d["M12"].device.w * inputs.ibias) - 1,
        headroom4_mv=d["M4"].margin * 1e3,
        window_low_mv=d["M5"].margin * 1e3,
        window_high_mv=d["M1"].margin * 1e3,
        cc_pf=cc * 1e12,
    )
    if op.form == "replica":
        figures.update(
            margin15_mv=d["M15"].margin * 1e3,
            vr_va_mv=(op.nodes["VR"] - op.nodes["VA"]) * 1e3,
            vgs13_mv=(op.nodes["VG13"] - op.nodes["VA"]) * 1e3,
            replica_ua=op.replica_current * 1e6,
        )
    else:
        figures.update(vgs13_mv=(op.condition.vdd - op.nodes["VA"]) * 1e3)
    if nvt is not None:
        try:
            overdrive, rz_gm6 = nvt_candidate(op, tables, *nvt)
            figures.update(nvt_overdrive_mv=overdrive * 1e3, nvt_rz_gm6=rz_gm6)
        except TableError as error:
            figures.update(nvt_overdrive_mv=float("nan"), nvt_rz_gm6=float("nan"))
            prediction.error = f"nvt candidate: {error}"
    return prediction


# ----------------------------------------------------------------------
# Design choices: every size is a whole number of steps on a grid
# ----------------------------------------------------------------------
# The mirror unit of M12, M9, M5 and M7 (W, L in um)
UNIT_W, UNIT_L = 8.0, 2.0

# Lengths the steps may choose from, um
LENGTHS = {
    "l1": (0.5, 0.75, 1.0, 1.5, 2.0, 3.0),
    "l3": (1.0, 1.5, 2.0, 3.0, 4.0),
    "l6": (0.5, 0.75, 1.0, 1.25, 1.5, 2.0),
    "l8": (0.35, 0.5, 0.75, 1.0),
    "l13": (0.35, 0.5),
}

# Width steps in um; the matched devices keep four fingers for the
# common-centroid cells, the others grow by whole fingers
STEPS = {"w1": 4.0, "w3": 8.0, "w6": 24.0, "w8": 5.0, "w10": 2.0, "w13": 1.0, "w14": 0.5,
         "w15": 1.0, "lp": 0.05, "t8": 1.0}
PAIR_FINGERS = 4
FINGER = {"M6": 24.0, "M8": 20.0, "M10": 20.0, "M13": 20.0}
REPLICA_SINK = 0.5      # M17's width over the mirror unit's, so its current over IBIAS
REPLICA_LEAST = 0.2     # least share of M17's current left to M16

# The input common mode moves on a grid of 10 mV (architecture 2.3)
VCM_STEP_MV = 10

# Bounds of each choice, in steps (or units, or um for the MIM side, or mV
# for VCM, whose true range is where step 4's window holds: Engine.refusal).
# The series poly starts at 0.55 um, because the kit's generator drew a
# 0.5 um body that Magic's DRC of miller_opamp refused (P+poly.1a).
BOUNDS = {
    "cc_side": (16, 60), "n5": (2, 12), "n7": (4, 24), "vcm_mv": (500, 1100),
    "w1": (1, 60), "w3": (1, 60), "w6": (2, 40), "w8": (1, 60), "w10": (1, 40), "w13": (0, 80),
    "w14": (1, 120), "w15": (1, 40), "lp": (11, 80), "t8": (-4, 4),
}

# Scale of each margin in the score: one unit of score is one scale. The
# supply row has no margin beyond its limit, so its scale is 1 uA, and no
# step trades a few uA over it for a degree of phase margin.
SCALES = {
    "gain_db": 1.0, "ugf_mhz": 1.0, "pm_deg": 2.0, "noise_nv": 1.0, "offset_mv": 0.1,
    "idd_ua": 1.0, "slew_vus": 2.0, "window_low_mv": 20.0, "window_high_mv": 20.0,
    "margin9_mv": 20.0, "headroom4_mv": 20.0, "margin15_mv": 20.0,
}

# Passes of the joint search, a count and not a time
PASSES = 40
NULLING_PASSES = 12
# Fields of one form of the nulling network alone, kept out of the joint search
FORM_FIELDS = ("form", "w14", "w15", "lp", "t8")
REPLICA_GRID = {"w14": (2, 8, 32, 120), "w15": (1, 3, 10, 30)}
NULLING_FIELDS = {"vdd": ("w8", "w13", "l13"), "replica": ("w8", "w13", "l13", "w14", "w15"),
                  "series": ("w13", "lp", "l13", "w8", "t8")}
# Series form: the starts of its search (M13 width in steps, poly length in
# steps) and the spread of Rz gm6 that it aims under (architecture 2.2.1)
SERIES_STARTS = ((20, 11), (30, 11), (40, 15))
SPREAD_TARGET = 1.3
NOISE_MIRROR = 1.5      # first guess of the mirror's share of the pair's thermal noise
BOLTZMANN = 1.380649e-23


@dataclass
class Choice:
    cc_side: int
    n5: int
    n7: int
    l1: float
    w1: int
    l3: float
    w3: int
    l6: float
    w6: int
    l8: float
    w8: int
    w10: int
    l13: float
    w13: int
    vcm_mv: int             # input common mode, mV, on the grid of VCM_STEP_MV
    form: str = "vdd"       # gate of M13 on VDD, or on the replica M14 to M17
    w14: int = 0
    w15: int = 0
    lp: int = 0             # series form: length of the poly under M13, in steps
    t8: int = 0             # series form: trim of M8 on a finer grid than w8's

    def key(self):
        return tuple(getattr(self, name) for name in self.__dataclass_fields__)

    def with_(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Choice(**values)


def _fingers(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def sizes_of(choice):
    """Transistor sizes of one choice."""
    def fet(name, w, l, fingers):
        return Transistor(name, round(w, 3), l, fingers)

    w1, w3 = choice.w1 * STEPS["w1"], choice.w3 * STEPS["w3"]
    w6 = choice.w6 * STEPS["w6"]
    # The series form's spread turns on a few um of M8 on hot silicon, finer
    # than the grid of w8, hence its trim
    w8 = choice.w8 * STEPS["w8"] + choice.t8 * STEPS["t8"]
    w10 = choice.w10 * STEPS["w10"]
    devices = {
        "M1": fet("M1", w1, choice.l1, PAIR_FINGERS),
        "M2": fet("M2", w1, choice.l1, PAIR_FINGERS),
        "M3": fet("M3", w3, choice.l3, PAIR_FINGERS),
        "M4": fet("M4", w3, choice.l3, PAIR_FINGERS),
        "M5": fet("M5", choice.n5 * UNIT_W, UNIT_L, choice.n5),
        "M6": fet("M6", w6, choice.l6, _fingers(w6, FINGER["M6"])),
        "M7": fet("M7", choice.n7 * UNIT_W, UNIT_L, choice.n7),
        "M8": fet("M8", w8, choice.l8, _fingers(w8, FINGER["M8"])),
        "M9": fet("M9", UNIT_W, UNIT_L, 1),
        "M10": fet("M10", w10, choice.l8, _fingers(w10, FINGER["M10"])),
        # M11 is M6 scaled to the chain's current, so that VSG11 follows VSG6
        "M11": fet("M11", math.floor(w6 / choice.n7 * 100) / 100, choice.l6, 1),
        "M12": fet("M12", UNIT_W, UNIT_L, 1),
        "M13": fet("M13", max(choice.w13 * STEPS["w13"], 0.42), choice.l13,
                   _fingers(choice.w13 * STEPS["w13"], FINGER["M13"])),
    }
    if choice.form == "replica":
        # M15 mirrors M3 at its length; M14 matches M13's length; M17 is
        # half a mirror unit; M16 is M6 scaled to what M17 leaves it, so
        # that VR follows VA
        w15 = choice.w15 * STEPS["w15"]
        share14 = w15 / w3 * choice.n5 / 2          # M14's current over IBIAS
        share16 = REPLICA_SINK - share14            # M16's current over IBIAS
        if share16 < REPLICA_LEAST * REPLICA_SINK:
            raise SizingError(f"M15 at {w15:g} um takes {share14 / REPLICA_SINK:.0%} of what M17 "
                              "sinks, which leaves M16 too little to hold VR at VA")
        w16 = max(math.floor(w6 * share16 / choice.n7 * 100) / 100, 0.42)
        devices.update({
            "M14": fet("M14", max(choice.w14 * STEPS["w14"], 0.42), choice.l13,
                       _fingers(choice.w14 * STEPS["w14"], FINGER["M13"])),
            "M15": fet("M15", w15, choice.l3, 1),
            "M16": fet("M16", w16, choice.l6, 1),
            "M17": fet("M17", REPLICA_SINK * UNIT_W, UNIT_L, 1),
        })
    poly = choice.lp * STEPS["lp"] if choice.form == "series" else None
    return Sizes(devices, float(choice.cc_side), choice.form, vcm=choice.vcm_mv / 1e3, poly=poly)


# ----------------------------------------------------------------------
# Margins and score
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Target:
    figure: str
    bound: float
    side: str           # "min" or "max"
    points: tuple       # point names where it holds
    reason: str
    form: str = ""      # held only in this form of M13's gate, or in every form


def targets(inputs):
    """Every bound the engine holds, with its margin, and the points where it holds."""
    limits, margins = inputs.limits, inputs.margins
    locked = tuple(point.name for point in inputs.corners)

    def bound(name, side):
        try:
            return float(limits.bound(name, side))
        except LimitsError as error:
            raise SizingError(str(error)) from error

    slew = bound("slew_rate", "min")
    return (
        Target("gain_db", bound("dc_gain", "min") + margins["gain_db"], "min",
               locked + inputs.gain_points, "dc_gain"),
        Target("ugf_mhz", bound("unity_gain_frequency", "min") * margins["ugf"], "min", locked,
               "unity_gain_frequency"),
        Target("pm_deg", bound("phase_margin", "min") + margins["pm_deg"] + margins["pm_model_deg"],
               "min", locked + inputs.pm_points, "phase_margin"),
        Target("noise_nv", bound("input_noise", "max") - margins["noise_nv"], "max", locked,
               "input_noise"),
        Target("offset_mv", bound("offset_sigma", "max") - margins["offset_mv"], "max", locked,
               "offset_sigma"),
        Target("idd_ua", bound("supply_current", "max"), "max", locked, "supply_current"),
        Target("slew_vus", slew * margins["slew"], "min", locked, "slew_rate"),
        Target("window_low_mv", margins["window_mv"], "min", locked, "window"),
        Target("window_high_mv", margins["window_mv"], "min", locked, "window"),
        Target("margin9_mv", margins["margin9_mv"], "min", tuple(inputs.bias["margin9_corners"]),
               "margin9"),
        Target("headroom4_mv", margins["headroom4_mv"], "min", (inputs.nulling["headroom4_point"],),
               "headroom4"),
        Target("margin15_mv", margins["margin15_mv"], "min", locked, "margin15", form="replica"),
    )


def crossing_targets(inputs, names):
    """The loop rows at these crossings, with the margins of the locked corners
    (architecture 6.5 holds gain, UGF and phase margin there)."""
    loop = ("gain_db", "ugf_mhz", "pm_deg")
    return tuple(Target(target.figure, target.bound, target.side, tuple(names), "crossing")
                 for target in targets(inputs) if target.figure in loop)


def applies(target, form):
    return not target.form or target.form == form


def margin(target, value):
    """Distance of a figure from its target in units of its scale; negative is a miss."""
    if value is None or not math.isfinite(value):
        return -math.inf
    distance = value - target.bound if target.side == "min" else target.bound - value
    return distance / SCALES[target.figure]


def misses(target_list, predictions, form="vdd"):
    """(target, point, value) of every figure that misses its target."""
    found = []
    for target in target_list:
        if not applies(target, form):
            continue
        for name in target.points:
            prediction = predictions[name]
            value = prediction.figures.get(target.figure)
            if prediction.error or margin(target, value) < 0:
                found.append((target, name, value))
    return found


def worst(target_list, predictions, form="vdd"):
    """Least margin over every target and point, with the figure and point that set it."""
    least = (math.inf, None, None)
    for target in target_list:
        if not applies(target, form):
            continue
        for name in target.points:
            prediction = predictions[name]
            value = -math.inf if prediction.error else margin(target, prediction.figures.get(
                target.figure))
            if value < least[0]:
                least = (value, target.figure, name)
    return least


# ----------------------------------------------------------------------
# Engine
# ----------------------------------------------------------------------
CC_RATIO = 0.22             # Cc at least 0.22 CL (architecture 3.4, step 1)
SECOND_POLE = 2.2           # gm6 >= 2.2 gm1 CL / Cc (architecture 3.4, step 6)
OFFSET_PAIR_SHARE = 0.6     # share of the offset variance left to the pair in step 4
NOISE_SHARE_THERMAL = 0.8   # share of the noise budget left to thermal noise in step 1
GM_ID_MIRROR = tuple(range(5, 15))   # gm/ID of M3 and M4 tried in step 5, 1/V
MIRROR_POLE = 0.5           # pole of the mirror at X over the UGF, at least (step 5)
BALANCED = ("n5", "n7", "l3", "w3", "l6", "vcm_mv")   # fields that move M6's balance with M4
GAIN_SPLIT = 3.0            # dB over half the gain target that the first stage takes (step 4)
SUPPLY_SHARE = 0.9          # share of the supply row that step 6 may spend
START = {"l8": 0.5, "w8": 8, "w10": 8, "l13": 0.35, "w13": 5}
VDS_PAIR, VSB_PAIR = 0.3, 0.3        # first guess of the pair's bias before the mirror exists


def _vgs_at_own_source(table, l1, w1, id1, vcm, vds, low):
    """VGS at which M1 carries id1 with its source at VCM - VGS, so with its
    own body effect; vds(tail) is its drain-source voltage, and the VGS is
    sought between low and VCM - 10 mV."""
    def error(vgs):
        tail = vcm - vgs
        return math.log(w1 * table.current(l1, vgs, vds(tail), tail) / id1)

    high = vcm - 0.01
    if not low < high or error(low) > 0 or error(high) < 0:
        raise ValueError(f"{id1 * 1e6:.4g} uA at L {l1:g}, W {w1:g} is outside the table "
                         f"at VCM {vcm:g} V")
    return brentq(error, low, high, xtol=1e-7)


def pair_vgs(table, l1, w1, id1, vdd, vcm, vsg_load):
    """VGS at which M1 carries id1 with its source at VCM - VGS and its drain
    at VDD less the VSG of its load, so at the pair's own VDS and VSB."""
    return _vgs_at_own_source(table, l1, w1, id1, vcm, lambda tail: vdd - vsg_load - tail,
                              max(0.02, vcm + vsg_load - vdd + 0.01))


def window_below(table, l1, w1, id1, vcm, ibias):
    """Step 4's window below VCM, in V: how far the inputs may fall before M5
    leaves saturation, VCM - VGS1 - VDSsat5. M1 carries id1 with its source at
    VCM - VGS1, so with its own body effect, and its drain VDS_PAIR above the
    source; M5 is a multiple of the mirror unit with its drain at the tail."""
    tail = vcm - _vgs_at_own_source(table, l1, w1, id1, vcm, lambda tail: VDS_PAIR, 0.02)
    vbias = amplifier._vgs_for(table, UNIT_L, ibias / UNIT_W, 0.0, 0.0, diode=True)
    return tail - table.at_vgs(UNIT_L, vbias, tail, 0.0).vdsat


def spread(values):
    """Greatest over least of positive figures."""
    values = list(values)
    if not values or min(values) <= 0 or not all(math.isfinite(value) for value in values):
        raise SizingError(f"no spread of {values}")
    return max(values) / min(values)


def meets_spread(value, target=SPREAD_TARGET):
    return value <= target


def _spread(values):
    """'least .. greatest (worst point)' of a {point: value} map, for the progress lines."""
    if not values:
        return "none"
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{values[low]:.3g} ({low}) to {values[high]:.3g} ({high})"


# The engine that forked workers read, inherited from the parent
_SHARED = {}


def _figures(job):
    sizes, name = job
    engine = _SHARED["engine"]
    prediction = predict(sizes, engine.tables_at(name), engine.points[name], engine.inputs)
    return name, prediction.figures, prediction.error


class Engine:
    """Steps 1 to 8 of architecture 3.4, then a joint search over the grid of choices."""

    def __init__(self, inputs, tables, log=print, jobs=1):
        self.inputs, self.tables, self.log = inputs, tables, log
        self.jobs, self.pool = jobs, None
        self.targets = targets(inputs)
        self.points = {point.name: point for point in inputs.corners + inputs.crossings}
        self.searched = tuple(point.name for point in inputs.corners) + tuple(
            dict.fromkeys((inputs.nulling["headroom4_point"],) + inputs.gain_points
                          + inputs.pm_points))
        self.crossing_targets = crossing_targets(inputs, inputs.nulling["search_points"])
        # Every point where a form of M13's gate is counted: the loop rows at
        # every crossing, beside every target at the locked corners
        self.form_targets = self.targets + crossing_targets(
            inputs, [point.name for point in inputs.crossings])
        self.forms = {}
        self.cache = {}
        self.windows = {}
        self.designs = 0

    # -- helpers --------------------------------------------------------
    def corners(self):
        return self.inputs.corners

    def cc(self, side, point):
        return amplifier.drawn_capacitance(side, point.passives)

    def bound(self, figure):
        return next(target for target in self.targets if target.figure == figure)

    def tables_at(self, name):
        """The tables of one point, or a SizingError naming the point and the
        missing table."""
        tables = self.tables.get(name, {})
        for kind, model in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
            if kind not in tables:
                raise SizingError(f"no table of {model} at {name}")
        return tables

    def table(self, name, kind):
        return self.tables_at(name)[kind]

    def evaluate(self, choice, names=None):
        names = names or self.searched
        key = (choice.key(), tuple(names))
        if key not in self.cache:
            try:
                sizes = sizes_of(choice)
                refused = self.refusal(choice)
                if refused:
                    raise SizingError(refused)
            except SizingError as error:
                self.cache[key] = {name: Prediction(self.points[name], error=str(error))
                                   for name in names}
                self.designs += 1
                return self.cache[key]
            found = None
            if self.pool is not None:
                # Workers return the figures alone; the bias stays with them.
                # A worker that dies (killed for memory, say) breaks the pool:
                # the search says so and goes on in this process, which
                # predicts the same figures, instead of waiting on it
                try:
                    found = list(self.pool.map(_figures, [(sizes, name) for name in names]))
                except BrokenProcessPool as error:
                    self.log(f"size: a worker of the search ended without its result ({error}); "
                             "the search goes on in one process")
                    self.pool.shutdown(wait=True, cancel_futures=True)
                    self.pool = None
            if found is None:
                self.cache[key] = {name: predict(sizes, self.tables_at(name), self.points[name],
                                                 self.inputs) for name in names}
            else:
                self.cache[key] = {name: Prediction(self.points[name], figures=figures, error=error)
                                   for name, figures, error in found}
            self.designs += 1
        return self.cache[key]

    def windows_below(self, l1, w1, n5, vcm):
        """Step 4's window below VCM at every locked corner and crossing, in mV;
        a point where the pair has no bias gets None."""
        key = (l1, w1, n5, round(vcm * 1e3))
        if key not in self.windows:
            found = {}
            for name in self.points:
                # A missing table is refused by name, not taken for no bias
                table = self.table(name, "n")
                try:
                    found[name] = window_below(table, l1, w1, n5 * self.inputs.ibias / 2, vcm,
                                               self.inputs.ibias) * 1e3
                except (TableError, ValueError):
                    found[name] = None
            self.windows[key] = found
        return self.windows[key]

    def window_short(self, low):
        """The point where a map of windows below VCM falls furthest under the
        window, with its figure, or None when it holds everywhere."""
        window = self.bound("window_low_mv").bound
        short = [(-math.inf if value is None else value, name) for name, value in low.items()
                 if value is None or value < window]
        return min(short) if short else None

    def refusal(self, choice):
        """Why a choice is refused before it is predicted: its VCM leaves less
        than step 4's window below it at a locked corner or crossing (the
        range of VCM that the search may choose); None when it is kept."""
        vcm = choice.vcm_mv / 1e3
        short = self.window_short(self.windows_below(choice.l1, choice.w1 * STEPS["w1"],
                                                     choice.n5, vcm))
        if short is None:
            return None
        value, name = short
        window = self.bound("window_low_mv").bound
        if not math.isfinite(value):
            return f"VCM {vcm:g} V: the input pair has no bias at {name}"
        return (f"VCM {vcm:g} V leaves {value:.1f} mV below it at {name}, under the input "
                f"window of {window:g} mV")

    def score(self, choice):
        """Higher is better: the sum of the misses first, so that a step may
        trade a small miss for a larger one; then the least margin, capped,
        and the mean margin, capped, once every target holds."""
        predictions = self.evaluate(choice)
        margins = []
        for target in self.targets:
            if not applies(target, choice.form):
                continue
            for name in target.points:
                prediction = predictions[name]
                if prediction.error:
                    return -1e9
                margins.append(margin(target, prediction.figures.get(target.figure)))
        if not all(math.isfinite(value) for value in margins):
            return -1e9
        missed = sum(min(value, 0.0) for value in margins)
        capped = [min(value, 2.0) for value in margins]
        return missed + 0.1 * min(capped) + 0.02 * sum(capped) / len(capped)

    # -- step 1 ---------------------------------------------------------
    def step_cc(self):
        inputs = self.inputs
        tt = self.table(self.corners()[0].name, "n")
        point = tt.lookup(1.0, 15.0, VDS_PAIR, VSB_PAIR)
        four_kt_gamma = point.thermal_100k * point.gm
        noise = self.bound("noise_nv").bound * 1e-9
        gm1_noise = 2 * NOISE_MIRROR * four_kt_gamma / (NOISE_SHARE_THERMAL * noise**2)
        self.ugf = self.bound("ugf_mhz").bound * 1e6
        cc = max(CC_RATIO * inputs.cl, gm1_noise / (2 * math.pi * self.ugf))
        side = math.ceil(amplifier.mim_side(cc))
        values = {c.name: self.cc(side, c) * 1e12 for c in self.corners()}
        self.log(f"size: step 1 Cc: {side} um MIM side for {cc * 1e12:.2f} pF "
                 f"(0.22 CL {CC_RATIO * inputs.cl * 1e12:.2f} pF, thermal noise wants gm1 "
                 f"{gm1_noise * 1e6:.0f} uS); Cc {_spread(values)} pF")
        return side

    # -- step 2 ---------------------------------------------------------
    def step_tail(self, side):
        slew = self.bound("slew_vus").bound * 1e6
        cc = max(self.cc(side, c) for c in self.corners())
        n5 = math.ceil(slew * cc / self.inputs.ibias - 1e-9)
        values = {c.name: n5 * self.inputs.ibias / self.cc(side, c) / 1e6 for c in self.corners()}
        self.log(f"size: step 2 ID5: {n5} units of {self.inputs.ibias * 1e6:g} uA for "
                 f"{slew / 1e6:g} V/us; ID5/Cc {_spread(values)} V/us")
        return n5

    # -- step 3 ---------------------------------------------------------
    def step_gm1(self, side):
        gm1 = {c.name: 2 * math.pi * self.ugf * self.cc(side, c) for c in self.corners()}
        self.log(f"size: step 3 gm1: {_spread({k: v * 1e6 for k, v in gm1.items()})} uS "
                 f"for a UGF of {self.ugf / 1e6:.1f} MHz")
        return gm1

    # -- step 4 ---------------------------------------------------------
    def _pair_at(self, l1, w1, id1, name):
        table = self.table(name, "n")
        vgs = amplifier._vgs_for(table, l1, id1 / w1, VDS_PAIR, VSB_PAIR)
        point = table.at_vgs(l1, vgs, VDS_PAIR, VSB_PAIR)
        return table, table.lookup(l1, point.gm / point.id, VDS_PAIR, VSB_PAIR)

    def step_pair(self, n5, gm1):
        inputs = self.inputs
        for c in self.corners():
            self.tables_at(c.name)
        id1 = n5 * inputs.ibias / 2
        noise = self.bound("noise_nv").bound * 1e-9
        sigma = self.bound("offset_mv").bound * 1e-3 * math.sqrt(OFFSET_PAIR_SHARE)
        area = 2 * (amplifier.mismatch_constant("n") / sigma) ** 2
        window = self.bound("window_low_mv").bound * 1e-3
        gain = self.bound("gain_db").bound
        best = short = None
        for l1 in LENGTHS["l1"]:
            # Narrowest width whose gm/ID gives gm1 at every corner
            steps = max(1, math.ceil(area / l1 / STEPS["w1"]))
            while steps <= BOUNDS["w1"][1]:
                w1 = steps * STEPS["w1"]
                try:
                    points = {c.name: self._pair_at(l1, w1, id1, c.name)[1] for c in self.corners()}
                except (TableError, ValueError):
                    points = None
                if points and all(p.gm * w1 >= gm1[name] for name, p in points.items()):
                    break
                steps += 1
            else:
                continue
            # Then wide enough for the noise, the mirror taken as NOISE_MIRROR
            while steps <= BOUNDS["w1"][1]:
                w1 = steps * STEPS["w1"]
                try:
                    points = {c.name: self._pair_at(l1, w1, id1, c.name)[1] for c in self.corners()}
                except (TableError, ValueError):
                    steps += 1
                    continue
                density = {name: math.sqrt(2 * NOISE_MIRROR * (p.thermal_100k + p.flicker_100k) / w1)
                           for name, p in points.items()}
                if max(density.values()) <= noise:
                    break
                steps += 1
            else:
                continue
            # The window below VCM at every locked corner and crossing
            low = self.windows_below(l1, w1, n5, inputs.vcm)
            missed = self.window_short(low)
            if missed is not None:
                if short is None or missed[0] > short[0]:
                    short = missed + (w1, l1)
                continue
            # The pair's own gm/gds against twice the first stage's share of
            # the gain, the mirror taken as equal to it
            intrinsic = min(p.gm / p.gds for p in points.values())
            enough = intrinsic >= 2 * 10 ** ((gain / 2 + GAIN_SPLIT) / 20)
            candidate = (enough, -w1 * l1, l1, steps, points, density, low)
            if best is None or candidate[:2] > best[:2]:
                best = candidate
        if best is None and short is not None:
            value, name, w1, l1 = short
            raise SizingError(
                f"step 4: VCM {inputs.vcm:g} V leaves "
                + (f"{value:.1f} mV" if math.isfinite(value) else "no bias of the pair")
                + f" below it at {name} with M1, M2 at {w1:g}/{l1:g} um, the best of the grid, "
                f"under the input window of {window * 1e3:.0f} mV; no length of the grid gives "
                "gm1, the noise and the window at every locked corner and crossing")
        if best is None:
            raise SizingError("step 4: no length of the grid gives gm1, the noise and the input "
                              "window at every locked corner and crossing")
        _, _, l1, steps, points, density, low = best
        w1 = steps * STEPS["w1"]
        # The window below VCM at each locked corner and crossing, in mV
        self.step4 = dict(low)
        self.log(f"size: step 4 M1, M2: {w1:g}/{l1:g} um at {id1 * 1e6:.0f} uA; gm/ID "
                 f"{_spread({k: p.gm / p.id for k, p in points.items()})}; noise with the mirror "
                 f"guess {_spread({k: v * 1e9 for k, v in density.items()})} nV/rtHz; offset sigma "
                 f"of the pair {math.sqrt(2) * amplifier.mismatch_constant('n') / math.sqrt(w1 * l1) * 1e3:.2f}"
                 f" mV; window below VCM {_spread(low)} mV")
        return l1, steps

    # -- step 5 ---------------------------------------------------------
    def step_mirror(self, n5, l1, w1):
        inputs = self.inputs
        for c in self.corners():
            self.tables_at(c.name)
        id1 = n5 * inputs.ibias / 2
        window = self.bound("window_high_mv").bound * 1e-3
        noise = self.bound("noise_nv").bound * 1e-9
        tt = self.corners()[0].name
        best = None
        for l3 in LENGTHS["l3"]:
            for gm_id in GM_ID_MIRROR:
                p = self.table(tt, "p")
                try:
                    guess = p.lookup(l3, gm_id, 0.6, 0.0)
                    guess = p.lookup(l3, gm_id, guess.vgs, 0.0)
                except TableError:
                    continue
                steps = max(1, round(id1 / guess.id / STEPS["w3"]))
                w3 = steps * STEPS["w3"]
                gains, highs, densities, poles = {}, {}, {}, {}
                try:
                    for c in self.corners():
                        n, p = self.table(c.name, "n"), self.table(c.name, "p")
                        vsg3 = amplifier._vgs_for(p, l3, id1 / w3, 0.0, 0.0, diode=True)
                        m3 = p.at_vgs(l3, vsg3, vsg3, 0.0)
                        vgs1 = amplifier._vgs_for(n, l1, id1 / w1, VDS_PAIR, VSB_PAIR)
                        tail = inputs.vcm - vgs1
                        vds1 = c.vdd - vsg3 - tail
                        m1 = n.at_vgs(l1, vgs1, vds1, tail)
                        highs[c.name] = (vds1 - m1.vdsat) * 1e3
                        gains[c.name] = 20 * math.log10(m1.gm * w1 / (m1.gds * w1 + m3.gds * w3))
                        point1 = n.lookup(l1, m1.gm / m1.id, max(vds1, 0.2), tail)
                        point3 = p.lookup(l3, m3.gm / m3.id, max(vsg3, 0.2), 0.0)
                        ratio = m3.gm * w3 / (m1.gm * w1)
                        poles[c.name] = m3.gm / (2 * math.pi * 2 * m3.cgg)
                        densities[c.name] = math.sqrt(2 * (
                            (point1.thermal_100k + point1.flicker_100k) / w1
                            + ratio**2 * (point3.thermal_100k + point3.flicker_100k) / w3))
                except (TableError, ValueError):
                    continue
                feasible = (min(highs.values()) >= window * 1e3 and max(densities.values()) <= noise
                            and min(poles.values()) >= MIRROR_POLE * self.ugf)
                candidate = (feasible, min(gains.values()) if feasible else min(highs.values()),
                             l3, steps, gains, highs, densities)
                if best is None or candidate[:2] > best[:2]:
                    best = candidate
        if best is None:
            raise SizingError("step 5: no length and gm/ID of the grid bias M3 and M4 at every "
                              "locked corner")
        feasible, _, l3, steps, gains, highs, densities = best
        # The window above VCM at each locked corner, in mV
        self.step5 = dict(highs)
        self.log(f"size: step 5 M3, M4: {steps * STEPS['w3']:g}/{l3:g} um; first-stage gain "
                 f"{_spread(gains)} dB; window above VCM {_spread(highs)} mV; noise "
                 f"{_spread({k: v * 1e9 for k, v in densities.items()})} nV/rtHz"
                 + ("" if feasible else "; no choice holds the window and the noise"))
        return l3, steps

    # -- step 6 ---------------------------------------------------------
    def step_second(self, side, n5, l1, w1, l3, w3):
        inputs = self.inputs
        id1 = n5 * inputs.ibias / 2
        tt = self.corners()[0]
        p = self.table(tt.name, "p")
        vsg3 = amplifier._vgs_for(p, l3, id1 / w3, 0.0, 0.0, diode=True)
        # The second stage takes what the supply row leaves, for the
        # highest second pole; the reference and the chain take IBIAS each
        budget = self.bound("idd_ua").bound * 1e-6 * SUPPLY_SHARE - (2 + n5) * inputs.ibias
        n7 = min(BOUNDS["n7"][1], math.floor(budget / inputs.ibias))
        id6 = n7 * inputs.ibias
        gain_target = self.bound("gain_db").bound
        headroom = self.bound("headroom4_mv").bound * 1e-3
        hot = self.points[inputs.nulling["headroom4_point"]]
        tables = {c.name: (self.table(c.name, "n"), self.table(c.name, "p"))
                  for c in self.corners() + (hot,)}

        # The pair at its own bias at each locked corner, below M4's diode
        pair = {}
        for c in self.corners():
            n, pc = tables[c.name]
            try:
                vsg4 = amplifier._vgs_for(pc, l3, id1 / w3, 0.0, 0.0, diode=True)
                vgs1 = pair_vgs(n, l1, w1, id1, c.vdd, inputs.vcm, vsg4)
            except (TableError, ValueError) as error:
                raise SizingError(f"step 6: no bias of M1 and M4 at {c.name}: {error}") from error
            pair[c.name] = vgs1

        best = None
        for l6 in LENGTHS["l6"]:
            # Balance: VSG6 = VSG4 at tt, so that VA sits at X
            per_um = p.current(l6, vsg3, tt.vdd - inputs.vcm, 0.0)
            steps = max(BOUNDS["w6"][0], round(id6 / per_um / STEPS["w6"]))
            w6 = steps * STEPS["w6"]
            gms, gains, rooms = {}, {}, {}
            try:
                for c in self.corners() + (hot,):
                    n, pc = tables[c.name]
                    vsg6 = amplifier._vgs_for(pc, l6, id6 / w6, c.vdd - inputs.vcm, 0.0)
                    m6 = pc.at_vgs(l6, vsg6, c.vdd - inputs.vcm, 0.0)
                    vsg4 = amplifier._vgs_for(pc, l3, id1 / w3, 0.0, 0.0, diode=True)
                    m4 = pc.at_vgs(l3, vsg4, vsg6, 0.0)
                    rooms[c.name] = (vsg6 - m4.vdsat) * 1e3
                    if c is hot:
                        continue
                    vbias = amplifier._vgs_for(n, UNIT_L, inputs.ibias / UNIT_W, 0.0, 0.0,
                                               diode=True)
                    m7 = n.at_vgs(UNIT_L, vbias, inputs.vcm, 0.0)
                    vgs1 = pair[c.name]
                    tail = inputs.vcm - vgs1
                    m1 = n.at_vgs(l1, vgs1, c.vdd - vsg4 - tail, tail)
                    m2 = n.at_vgs(l1, vgs1, c.vdd - vsg6 - tail, tail)
                    gms[c.name] = m6.gm * w6 / (SECOND_POLE * m1.gm * w1 * inputs.cl
                                                / self.cc(side, c))
                    gains[c.name] = (
                        20 * math.log10(m1.gm * w1 / (m2.gds * w1 + m4.gds * w3))
                        + 20 * math.log10(m6.gm / (m6.gds + m7.gds * n7 * UNIT_W / w6)))
            except (TableError, ValueError):
                continue
            feasible = (rooms[hot.name] >= headroom * 1e3 and min(gms.values()) >= 1
                        and min(gains.values()) >= gain_target)
            candidate = (feasible, l6, steps, gms, gains, rooms)
            if best is None or (feasible and not best[0]):
                best = candidate
            if feasible:
                break
        if best is None:
            raise SizingError("step 6: no length of the grid biases M6 at every locked corner")
        feasible, l6, steps, gms, gains, rooms = best
        # gm6 over the condition at each locked corner
        self.step6 = dict(gms)
        self.log(f"size: step 6 M6: {steps * STEPS['w6']:g}/{l6:g} um at {n7} units; "
                 f"gm6 over 2.2 gm1 CL/Cc {_spread(gms)}; DC gain {_spread(gains)} dB; "
                 f"VSG6 - VDSsat4 {rooms[hot.name]:.0f} mV at {hot.name}"
                 + ("" if feasible else "; no length holds the gain, gm6 and the headroom"))
        return l6, steps, n7

    # -- step 7 ---------------------------------------------------------
    def step_mirrors(self, n5, n7):
        inputs = self.inputs
        values = {}
        for c in self.corners():
            n = self.table(c.name, "n")
            vbias = amplifier._vgs_for(n, UNIT_L, inputs.ibias / UNIT_W, 0.0, 0.0, diode=True)
            id5 = n5 * UNIT_W * n.current(UNIT_L, vbias, VSB_PAIR)
            id7 = n7 * UNIT_W * n.current(UNIT_L, vbias, inputs.vcm)
            values[c.name] = (2 * inputs.ibias + id5 + id7) * 1e6
        self.log(f"size: step 7 mirrors: M12 and M9 {UNIT_W:g}/{UNIT_L:g} um, M5 {n5} and M7 {n7} "
                 f"units; supply current with the chain at IBIAS {_spread(values)} uA")

    # -- step 8 ---------------------------------------------------------
    def step_nulling(self, choice):
        inputs = self.inputs
        margin9 = self.bound("margin9_mv")
        best = None
        for l8 in LENGTHS["l8"]:
            trial = choice.with_(l8=l8)
            # M10 just wide enough for VDS9 margin at the named corners
            for w10 in range(BOUNDS["w10"][0], BOUNDS["w10"][1] + 1):
                trial = trial.with_(w10=w10)
                sizes = sizes_of(trial)
                try:
                    ops = [amplifier.operating_point(sizes, self.tables_at(name), self.points[name],
                                                     sizes.vcm, inputs.ibias)
                           for name in margin9.points]
                except (AmplifierError, TableError):
                    continue
                if min(op.devices["M9"].margin for op in ops) * 1e3 >= margin9.bound:
                    break
            # M8 and M13 for the loop at every locked corner
            trial = self.search(trial, ("w8", "w13", "l13"), passes=8, quiet=True)
            candidate = (self.score(trial), trial)
            if best is None or candidate[0] > best[0]:
                best = candidate
        choice = best[1]
        predictions = self.evaluate(choice)
        rz = {name: p.figures["rz_gm6"] for name, p in predictions.items() if not p.error}
        pm = {name: p.figures["pm_deg"] for name, p in predictions.items() if not p.error}
        m9 = {name: predictions[name].figures["margin9_mv"] for name in margin9.points
              if not predictions[name].error}
        sizes = sizes_of(choice)
        self.log(f"size: step 8 nulling, the search's start: M8 {sizes['M8'].w:g}/{choice.l8:g}, "
                 f"M10 {sizes['M10'].w:g}/{choice.l8:g}, "
                 f"M11 {sizes['M11'].w:g}/{sizes['M11'].l:g}, "
                 f"M13 {sizes['M13'].w:g}/{choice.l13:g} um; Rz gm6 {_spread(rz)}; "
                 f"PM {_spread(pm)} deg; VDS9 margin {_spread(m9)} mV")
        return choice

    # -- joint search ---------------------------------------------------
    def balanced(self, choice):
        """The choice with M6 widened or narrowed to VSG6 = VSG4 at tt (step 6)."""
        inputs = self.inputs
        tt = self.corners()[0]
        p = self.table(tt.name, "p")
        w3 = choice.w3 * STEPS["w3"]
        try:
            vsg3 = amplifier._vgs_for(p, choice.l3, choice.n5 * inputs.ibias / 2 / w3, 0.0, 0.0,
                                      diode=True)
            per_um = p.current(choice.l6, vsg3, tt.vdd - choice.vcm_mv / 1e3, 0.0)
        except (TableError, ValueError):
            return choice
        steps = round(choice.n7 * inputs.ibias / per_um / STEPS["w6"])
        return choice.with_(w6=min(max(steps, BOUNDS["w6"][0]), BOUNDS["w6"][1]))

    def neighbours(self, choice, fields):
        """Each choice one grid step away in one field; a step in a field that
        sets VSG4 or the current of M6 brings M6 back to balance with it."""
        for name in fields:
            for direction in (-1, 1):
                trial = self._step(choice, name, direction)
                if trial is not None:
                    yield self.rebalanced(choice, trial) if name in BALANCED else trial

    def rebalanced(self, before, after):
        """after, with M6 as far from balance as it was in before."""
        offset = before.w6 - self.balanced(before).w6
        steps = self.balanced(after).w6 + offset
        return after.with_(w6=min(max(steps, BOUNDS["w6"][0]), BOUNDS["w6"][1]))

    def search(self, choice, fields, passes=None, quiet=False):
        """Coordinate search: each step that raises the score is taken, and
        repeated in its direction while the score still rises; passes end
        when none does, or after PASSES."""
        passes = PASSES if passes is None else passes
        current = self.score(choice)
        for count in range(1, passes + 1):
            moved = False
            for name in fields:
                for trial in list(self.neighbours(choice, (name,))):
                    value = self.score(trial)
                    if value <= current + 1e-6:
                        continue
                    direction = self._direction(choice, trial, name)
                    choice, current, moved = trial, value, True
                    while True:
                        further = self._step(choice, name, direction)
                        if further is None:
                            break
                        if name in BALANCED:
                            further = self.rebalanced(choice, further)
                        value = self.score(further)
                        if value <= current + 1e-6:
                            break
                        choice, current = further, value
                    break
            if not quiet:
                least, figure, name = worst(self.targets, self.evaluate(choice), choice.form)
                self.log(f"size: search pass {count}: least margin {least:+.2f} "
                         f"({figure} at {name}), VCM {choice.vcm_mv / 1e3:g} V, "
                         f"{self.designs} designs so far")
            if not moved:
                break
        return choice

    @staticmethod
    def _direction(before, after, name):
        return 1 if getattr(after, name) > getattr(before, name) else -1

    @staticmethod
    def _step(choice, name, direction):
        value = getattr(choice, name)
        if name in LENGTHS:
            grid = LENGTHS[name]
            index = grid.index(value) + direction
            return choice.with_(**{name: grid[index]}) if 0 <= index < len(grid) else None
        low, high = BOUNDS[name]
        value += direction * (VCM_STEP_MV if name == "vcm_mv" else 1)
        return choice.with_(**{name: value}) if low <= value <= high else None

    def run(self):
        if self.jobs <= 1:
            return self._steps()
        # The points of one design are predicted in parallel, in forked
        # workers that inherit the tables. The look-up arrays are built
        # before the fork, so that the workers share them; no more workers
        # are started than there are points to predict
        for corner_tables in self.tables.values():
            for table in corner_tables.values():
                table.warm()
        _SHARED["engine"] = self
        jobs = min(self.jobs, len(self.points))
        with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            self.pool = pool
            try:
                return self._steps()
            finally:
                self.pool = None
                _SHARED.clear()

    def _steps(self):
        # A point without tables is refused here by name, because the steps
        # take a look-up error for an infeasible choice and go on
        for name in self.points:
            self.tables_at(name)
        self.log("size: steps 1 to 8, the starting point of the joint search")
        side = self.step_cc()
        n5 = self.step_tail(side)
        gm1 = self.step_gm1(side)
        l1, w1 = self.step_pair(n5, gm1)
        l3, w3 = self.step_mirror(n5, l1, w1 * STEPS["w1"])
        l6, w6, n7 = self.step_second(side, n5, l1, w1 * STEPS["w1"], l3, w3 * STEPS["w3"])
        self.step_mirrors(n5, n7)
        choice = Choice(cc_side=side, n5=n5, n7=n7, l1=l1, w1=w1, l3=l3, w3=w3, l6=l6, w6=w6,
                        vcm_mv=round(self.inputs.vcm * 1e3), **START)
        choice = self.step_nulling(choice)
        # The joint search runs at the design's VCM first, then once more with
        # VCM among the choices; the second only takes a step that raises the
        # score, so it ends no worse than the first
        fields = tuple(name for name in Choice.__dataclass_fields__ if name not in FORM_FIELDS)
        self.log(f"size: joint search over every choice at VCM {self.inputs.vcm:g} V, from the "
                 "steps' design")
        choice = self.search(choice, tuple(name for name in fields if name != "vcm_mv"))
        self.log("size: joint search over every choice and VCM, on its grid of "
                 f"{VCM_STEP_MV} mV, from there")
        choice = self.search(choice, fields)
        return self.step_forms(choice)

    # -- the gate of M13 (architecture 2.2) -----------------------------
    def step_forms(self, choice):
        """M13 on VDD and M13 on the replica, each with its nulling devices
        searched at the locked corners and the search crossings, and M13 on
        VDD with poly in series, searched for the least spread of Rz gm6;
        each is then predicted at every locked corner and crossing. The form
        that the design file names is kept, or else the form that holds
        more points with margin."""
        every = tuple(self.points)
        starts = [("vdd", choice), ("replica", self.replica_start(choice))]
        if "poly" in self.tables_at(every[0]):
            starts.append(("series", None))
        else:
            self.log("size: form series not searched: no table of the poly resistor")
        for form, start in starts:
            if form == "series":
                found = self.series_search(self.forms["vdd"][0])
            else:
                found = self.nulling_search(start)
            predictions = self.evaluate(found, every)
            held = held_points(self.form_targets, predictions, form)
            self.forms[form] = (found, predictions, held)
            sizes = sizes_of(found)
            rz = {name: p.figures["rz_gm6"] for name, p in predictions.items() if not p.error}
            pm = {name: p.figures["pm_deg"] for name, p in predictions.items() if not p.error}
            refused = [name for name, p in predictions.items() if p.error]
            devices = ", ".join(f"{name} {sizes[name].w:g}/{sizes[name].l:g}"
                                for name in ("M8", "M13", "M14", "M15", "M16", "M17")
                                if name in sizes.devices)
            if sizes.poly:
                devices += f", poly 0.35/{sizes.poly:g}"
            ratio = f", spread {spread(rz.values()):.3f}" if rz else ""
            self.log(f"size: form {form}: {devices} um; Rz gm6 {_spread(rz)}{ratio}; PM "
                     f"{_spread(pm)} deg; holds {len(held)} of {len(every)} points"
                     + (f"; no operating point at {', '.join(refused)}" if refused else ""))
        named = self.inputs.nulling.get("form")
        if named:
            if named not in self.forms:
                raise SizingError(f"the design names the {named} form, which has no table to "
                                  "be sized from")
            self.log(f"size: the design names the {named} form, which is kept")
            return self.forms[named][0]
        form = pick({form: len(held) for form, (_, _, held) in self.forms.items()})
        self.log(f"size: the {form} form holds the most points with margin, and is kept")
        return self.forms[form][0]

    def series_key(self, choice, allowed):
        """Order of series choices: the fewest misses of the form targets
        beyond those in allowed (the misses of the vdd form it starts from),
        then the least spread of Rz gm6 over every point (the figure of merit
        of architecture 2.2.1), then the least phase margin."""
        every = tuple(self.points)
        predictions = self.evaluate(choice, every)
        if any(p.error for p in predictions.values()):
            return (-math.inf, -math.inf, -math.inf)
        found = {(target.figure, name)
                 for target, name, _ in misses(self.form_targets, predictions, choice.form)}
        values = [p.figures["rz_gm6"] for p in predictions.values()]
        margins = [p.figures["pm_deg"] for p in predictions.values()]
        return (-len(found - allowed), -spread(values), min(margins))

    def series_search(self, choice):
        """M13 and the poly under it, from the vdd form's choice: the best of a
        few starts, then a coordinate search on series_key."""
        every = tuple(self.points)
        allowed = {(target.figure, name) for target, name, _ in
                   misses(self.form_targets, self.evaluate(choice, every), choice.form)}
        keyed = []
        for l13 in LENGTHS["l13"]:
            for w13, lp in SERIES_STARTS:
                trial = choice.with_(form="series", w13=w13, lp=lp, l13=l13)
                keyed.append((self.series_key(trial, allowed), trial))
        current, choice = max(keyed, key=lambda item: item[0])
        for _ in range(NULLING_PASSES):
            moved = False
            for trial in self.neighbours(choice, NULLING_FIELDS["series"]):
                value = self.series_key(trial, allowed)
                if value > current:
                    current, choice, moved = value, trial, True
            if not moved:
                break
        return choice

    def replica_start(self, choice):
        """The replica form of a choice: of a coarse grid of M14 and M15, the
        pair that has an operating point at the most locked corners, then M13
        as wide as gives the Rz gm6 of the choice at the first of them."""
        locked = tuple(point.name for point in self.corners())
        wanted = self.evaluate(choice, locked)
        best = None
        for w14 in REPLICA_GRID["w14"]:
            for w15 in REPLICA_GRID["w15"]:
                trial = choice.with_(form="replica", w14=w14, w15=w15)
                found = self.evaluate(trial, locked)
                held = [name for name in locked if not found[name].error]
                if best is None or len(held) > len(best[0]):
                    best = (held, trial)
        held, start = best
        if not held:
            return start
        name = held[0]
        target = wanted[name].figures.get("rz_gm6", math.nan)
        closest = None
        low, high = BOUNDS["w13"]
        for w13 in range(max(low, 1), high + 1, 4):
            trial = start.with_(w13=w13)
            found = self.evaluate(trial, (name,))[name]
            if found.error:
                continue
            distance = abs(math.log(found.figures["rz_gm6"] / target))
            if closest is None or distance < closest[0]:
                closest = (distance, trial)
        return closest[1] if closest else start

    def nulling_search(self, choice):
        """Search of the nulling devices alone, with the loop rows held at the
        search crossings as well."""
        saved = self.targets, self.searched
        self.targets = saved[0] + self.crossing_targets
        self.searched = saved[1] + tuple(name for name in self.inputs.nulling["search_points"]
                                         if name not in saved[1])
        try:
            return self.search(choice, NULLING_FIELDS[choice.form], passes=NULLING_PASSES,
                               quiet=True)
        finally:
            self.targets, self.searched = saved


def held_points(target_list, predictions, form):
    """Names of the points where every target that names them holds, in order."""
    failed = {name for _, name, _ in misses(target_list, predictions, form)}
    named = {name for target in target_list if applies(target, form) for name in target.points}
    return [name for name in predictions if name in named and name not in failed]


def pick(counts):
    """The form that holds the most points; on a tie the first of amplifier.FORMS,
    which adds no devices."""
    unknown = set(counts) - set(amplifier.FORMS)
    if unknown or not counts:
        raise SizingError(f"no form to pick from, or unknown forms: {', '.join(sorted(unknown))}")
    return max((form for form in amplifier.FORMS if form in counts),
               key=lambda form: (counts[form], -amplifier.FORMS.index(form)))


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
COLUMNS = (
    "point", "locked", "process", "temp", "vdd", "passives", "error",
    "gain_db", "ugf_mhz", "gbw_mhz", "pm_deg", "noise_nv", "idd_ua", "slew_vus", "offset_mv",
    "systematic_mv", "cc_pf", "rz_kohm", "rz_gm6", "share13", "gds_m8_us", "gds_m13_us",
    "rpoly_kohm", "vb_va_mv", "margin9_mv",
    "id10_error", "headroom4_mv", "window_low_mv", "window_high_mv",
    "vgs13_mv", "margin15_mv", "vr_va_mv", "replica_ua",
    "nvt_overdrive_mv", "nvt_rz_gm6",
)
FORM_COLUMNS = ("form", "point", "locked", "process", "temp", "vdd", "passives", "held", "error",
                "rz_gm6", "share13", "vgs13_mv", "pm_deg", "gain_db", "ugf_mhz", "idd_ua")
NVT_LENGTH = 0.5            # the native device's shortest modelled length, um


def record(choice, inputs, predictions, found, score):
    """The sizing record that the netlist and layout writers read."""
    sizes = sizes_of(choice)
    tt = predictions[inputs.corners[0].name]
    devices = {}
    for name, device in sizes.devices.items():
        entry = {"model": device.model, "w": device.w, "l": device.l, "fingers": device.fingers}
        if tt.op is not None:
            entry["id_ua"] = round(tt.op.devices[name].id * 1e6, 3)
        devices[name] = entry
    side = sizes.cc_side
    return {
        "format": FORMAT,
        "generated": "launchsize size (launchsize/sizing.py); do not edit",
        "kit": inputs.kit,
        "inputs": str(inputs.path),
        # The input common mode that the benches hold, chosen by the search
        "vcm_v": sizes.vcm,
        "devices": devices,
        "cc": {"model": amplifier.MIM, "w": side, "l": side,
               "c_pf": round(amplifier.drawn_capacitance(side, "nom") * 1e12, 4)},
        "currents_ua": {"reference": inputs.ibias * 1e6,
                        "tail": round(tt.op.devices["M5"].id * 1e6, 3) if tt.op else None,
                        "second_stage": round(tt.op.devices["M7"].id * 1e6, 3) if tt.op else None,
                        "chain": round(tt.op.chain_current * 1e6, 3) if tt.op else None},
        "nvt_candidate": {"model": "sky130_fd_pr__" + NVT, "w": sizes["M13"].w, "l": NVT_LENGTH,
                          "used": False},
        "nulling": ({"form": choice.form} if choice.form != "series" else
                    {"form": choice.form, "rz": {"model": resistors.MODEL,
                                                 "l": round(sizes.poly, 3)}}),
        "choice": {name: getattr(choice, name) for name in Choice.__dataclass_fields__},
        "score": round(score, 4),
        "misses": [f"{target.figure} at {name}" for target, name, _ in found],
    }


def write(out, choice, inputs, predictions, found, score, name=CELL):
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"{name}.json"
        path.write_text(json.dumps(record(choice, inputs, predictions, found, score), indent=2)
                        + "\n")
        table = out / ("predicted.csv" if name == CELL else f"{name}_predicted.csv")
        locked = {point.name for point in inputs.corners}
        with table.open("w", newline="") as handle:
            gms = sorted({key for p in predictions.values() for key in p.figures
                          if key.startswith("gm_")}, key=lambda key: int(key[4:-3]))
            writer = csv.writer(handle)
            writer.writerow(COLUMNS + tuple(gms))
            for name, prediction in predictions.items():
                point = prediction.point
                row = [name, "yes" if name in locked else "no", point.process, f"{point.temp:g}",
                       f"{point.vdd:g}", point.passives, prediction.error]
                for column in COLUMNS[7:] + tuple(gms):
                    value = prediction.figures.get(column)
                    row.append("" if value is None else f"{value:.6g}")
                writer.writerow(row)
    except OSError as error:
        raise SizingError(f"{out}: cannot write the design: {error.strerror}") from error
    return path, table


def miss_line(target, name, value, error, crossing):
    """The printed line of one predicted miss, or of a miss at a crossing."""
    kind = "crossing miss" if crossing else "predicted miss"
    shown = "no figure" if value is None or not math.isfinite(value) else f"{value:.4g}"
    return (f"size: {kind}: {target.figure} at {name} is {shown}, target {target.side} "
            f"{target.bound:g}" + (f" ({error})" if error else ""))


def size(design, tables_folder, out, log=print, jobs=None):
    """Steps 1 to 8 and the search; writes the record and the predictions."""
    inputs = load_inputs(design)
    tables = load_corner_tables(tables_folder, inputs)
    engine = Engine(inputs, tables, log, jobs or workers())
    choice = engine.run()
    sizes = sizes_of(choice)
    nvt = (sizes["M13"].w, NVT_LENGTH)
    predictions = {name: predict(sizes, tables[name], point, inputs, nvt)
                   for name, point in engine.points.items()}
    found = misses(engine.targets, predictions, choice.form)
    # The crossings are reported beside the locked corners, not held
    crossing = [point.name for point in inputs.crossings]
    for point in inputs.crossings:
        prediction = predictions[point.name]
        for target in engine.targets:
            if (point.name in target.points or not applies(target, choice.form)
                    or target.figure in ("margin9_mv", "headroom4_mv", "margin15_mv")):
                continue
            value = prediction.figures.get(target.figure)
            if prediction.error or margin(target, value) < 0:
                found.append((target, point.name, value))
    path, table = write(out, choice, inputs, predictions, found, engine.score(choice))
    # Both forms of M13's gate, for the study of the nulling network
    for form, (other, _, _) in engine.forms.items():
        other_predictions = predictions if other == choice else {
            name: predict(sizes_of(other), tables[name], point, inputs)
            for name, point in engine.points.items()}
        write(Path(out) / "forms", other, inputs, other_predictions,
              misses(engine.targets, other_predictions, form), engine.score(other), name=form)
    write_forms(Path(out) / "forms.csv", engine, inputs)
    for line in report(read_record(path), predictions, [point.name for point in inputs.corners]):
        log(line)
    for target, name, value in found:
        log(miss_line(target, name, value, predictions[name].error, name in crossing))
    if not found:
        log("size: no predicted miss")
    log(f"size: {engine.designs} designs evaluated; wrote {path} and {table}")
    return choice, predictions, found


def write_forms(path, engine, inputs):
    """Each form of M13's gate at every point: Rz gm6, the loop and whether it holds."""
    locked = {point.name for point in inputs.corners}
    try:
        with Path(path).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(FORM_COLUMNS)
            for form, (_, predictions, held) in engine.forms.items():
                for name, prediction in predictions.items():
                    point = prediction.point
                    row = [form, name, "yes" if name in locked else "no", point.process,
                           f"{point.temp:g}", f"{point.vdd:g}", point.passives,
                           "yes" if name in held else "no", prediction.error]
                    for column in FORM_COLUMNS[9:]:
                        value = prediction.figures.get(column)
                        row.append("" if value is None else f"{value:.6g}")
                    writer.writerow(row)
    except OSError as error:
        raise SizingError(f"{path}: cannot write the forms: {error.strerror}") from error
    return path


def read_record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: cannot read the written design: {error}") from error


def vcm_of(data, where):
    """The VCM that the engine chose, from the data of a sizing record, in V."""
    value = data.get("vcm_v") if isinstance(data, dict) else None
    try:
        return _number(value, "vcm_v")
    except SizingError:
        raise SizingError(f"{where}: the sizing record's vcm_v is missing or not a positive "
                          "number") from None


def record_vcm(path):
    """The VCM that the engine chose, from its sizing record file, in V."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing record: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: garbled sizing record: {error}") from error
    return vcm_of(data, path)


# Columns of the printed point table: figure, heading, unit, format
REPORTED = (
    ("gain_db", "gain", "dB", ".1f"),
    ("ugf_mhz", "UGF", "MHz", ".1f"),
    ("pm_deg", "PM", "deg", ".1f"),
    ("noise_nv", "noise", "nV/rtHz", ".1f"),
    ("idd_ua", "IDD", "uA", ".1f"),
    ("slew_vus", "slew", "V/us", ".1f"),
    ("offset_mv", "offset", "mV", ".2f"),
    ("cc_pf", "Cc", "pF", ".3f"),
    ("rz_gm6", "Rz.gm6", "", ".2f"),
    ("share13", "M13", "share", ".2f"),
    ("margin9_mv", "VDS9", "mV", ".0f"),
    ("window_low_mv", "win.lo", "mV", ".0f"),
    ("window_high_mv", "win.hi", "mV", ".0f"),
)
SHORT_MODEL = "sky130_fd_pr__"


def report(data, predictions, locked):
    """The written design from its record, then the figures at every point,
    locked corners first."""
    lines = [f"size: written design, the search's result: form {data['nulling']['form']}, "
             f"score {data['score']:g}",
             f"size: {'device':<7} {'model':<15} {'W um':>8} {'L um':>7} {'fingers':>7} "
             f"{'W/L':>8} {'ID tt uA':>9}"]
    for name, device in data["devices"].items():
        current = device.get("id_ua")
        lines.append(f"size: {name:<7} {device['model'].removeprefix(SHORT_MODEL):<15} "
                     f"{device['w']:8.3f} {device['l']:7.3f} {device['fingers']:7d} "
                     f"{device['w'] / device['l']:8.2f} "
                     f"{'-' if current is None else format(current, '.3f'):>9}")
    cc = data["cc"]
    lines.append(f"size: Cc      {cc['model'].removeprefix(SHORT_MODEL):<15} side {cc['w']:g} um, "
                 f"{cc['c_pf']:.4f} pF with nominal passives")
    currents = ", ".join(f"{name.replace('_', ' ')} "
                         f"{'-' if value is None else format(value, '.3f')} uA"
                         for name, value in data["currents_ua"].items())
    lines.append(f"size: currents at {locked[0]}: {currents}")
    lines.append(f"size: VCM {data['vcm_v']:g} V, chosen by the search on its grid of "
                 f"{VCM_STEP_MV} mV")

    # Point table
    names = sorted(predictions, key=lambda name: name not in locked)
    width = max([len("point")] + [len(name) for name in names])
    heading = f"size: {'point':<{width}} {'kind':<8}" + "".join(
        f" {title:>7}" for _, title, _, _ in REPORTED)
    units = f"size: {'':<{width}} {'':<8}" + "".join(f" {unit:>7}" for _, _, unit, _ in REPORTED)
    lines += [heading, units]
    for name in names:
        prediction = predictions[name]
        kind = "locked" if name in locked else "crossing"
        figures = prediction.figures
        if prediction.error and not figures:
            lines.append(f"size: {name:<{width}} {kind:<8} {prediction.error}")
            continue
        cells = []
        for figure, _, _, shown in REPORTED:
            value = figures.get(figure)
            cells.append(f" {'-' if value is None else format(value, shown):>7}")
        lines.append(f"size: {name:<{width}} {kind:<8}" + "".join(cells)
                     + (f"  ({prediction.error})" if prediction.error else ""))
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def run(options):
    try:
        _, _, found = size(options.file, options.tables, options.out, jobs=options.jobs)
    except (SizingError, AmplifierError, TableError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    if found and options.strict:
        print(f"size: {len(found)} predicted misses, and --strict was given", file=sys.stderr)
        return 1
    return 0


def add_command(subparsers):
    command = subparsers.add_parser("size", help="gm/ID sizing of the Miller amplifier")
    command.add_argument("file", help="design file (designs/opamp.toml)")
    command.add_argument("--tables", default="build/tables", help="folder of the gm/ID tables")
    command.add_argument("--out", default="build/design", help="folder of the sizing record")
    command.add_argument("--jobs", type=int, help="processes at once (default: the usable cores)")
    command.add_argument("--strict", action="store_true",
                         help="exit 1 when a target is predicted to be missed")
    command.set_defaults(run=run)
    return command
