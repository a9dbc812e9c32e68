# ----------------------------------------------------------------------
# sizing.py    gm/ID sizing of the Miller amplifier
# ----------------------------------------------------------------------
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import amplifier
from .amplifier import AmplifierError, Condition, Sizes, Transistor
from .limits import LimitsError, load_limits
from .tables import DEVICES, TableCorner, TableError, load_table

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
    crossings: tuple        # crossing points, as Condition
    cl: float
    cc: float
    vcm: float
    ibias: float
    margins: dict
    bias: dict
    nulling: dict


MARGINS = ("ugf", "gain_db", "pm_deg", "noise_nv", "offset_mv", "slew", "window_mv",
           "headroom4_mv", "margin9_mv", "pm_model_deg")


def _passives(entry, where):
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    if res != cap or cap not in ("nom", "low", "high"):
        raise SizingError(f"{where}: res {res!r} and cap {cap!r} must be one of nom, low, high, "
                          "and equal")
    return cap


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
    limits_name = section.get("limits")
    if not isinstance(limits_name, str):
        raise SizingError(f"{design_path}: [inputs] names no limits file")
    limits_path = Path(limits_name)
    if not limits_path.is_absolute():
        limits_path = design_path.resolve().parent.parent / limits_path
    try:
        limits = load_limits(limits_path)
    except LimitsError as error:
        raise SizingError(str(error)) from error

    corners = tuple(
        Condition(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                  _passives(entry, f"{limits_path}: corner {name}"))
        for name, entry in limits.corners.items())

    crossings = []
    for entry in design.get("tables", {}).get("crossing", []):
        where = f"{design_path}: crossing {entry.get('name')!r}"
        missing = {"name", "process", "temp", "vdd"} - set(entry)
        if missing:
            raise SizingError(f"{where} lacks {', '.join(sorted(missing))}")
        crossings.append(Condition(entry["name"], entry["process"], float(entry["temp"]),
                                   _number(entry["vdd"], f"{where} vdd"),
                                   _passives({"res": entry.get("passives", "nom"),
                                              "cap": entry.get("passives", "nom")}, where)))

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
    headroom = nulling.get("headroom4_point")
    if not isinstance(headroom, str) or headroom not in {point.name for point in crossings}:
        raise SizingError(f"{design_path}: [nulling] headroom4_point names no crossing")

    return Inputs(
        path=design_path, kit=limits.kit, limits=limits, corners=corners, crossings=tuple(crossings),
        cl=read(section, "cl_pf", "[inputs]") * 1e-12,
        cc=read(section, "cc_pf", "[inputs]") * 1e-12,
        vcm=read(section, "vcm_v", "[inputs]"),
        ibias=read(section, "ibias_ua", "[inputs]") * 1e-6,
        margins=margins, bias=bias, nulling=nulling)


def load_corner_tables(folder, inputs):
    """Tables of the three devices at every locked corner and crossing, by point name."""
    known = {}
    loaded = {}
    for point in inputs.corners + inputs.crossings:
        key = (point.process, point.temp)
        if key not in known:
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
    try:
        op = amplifier.operating_point(sizes, tables, point, inputs.vcm, inputs.ibias)
        cc = amplifier.mim_capacitance(sizes.cc_side, point.passives)
        loop = amplifier.loop_gain(op, cc, inputs.cl)
    except (AmplifierError, TableError) as error:
        prediction.error = str(error)
        return prediction
    prediction.op, prediction.loop = op, loop

    d = op.devices
    figures = prediction.figures
    for name in sorted(d, key=lambda name: int(name[1:])):
        figures[f"gm_{name.lower()}_us"] = d[name].gm * 1e6
    idd = inputs.ibias + d["M5"].id + d["M7"].id + op.chain_current
    figures.update(
        gain_db=loop.gain_db,
        ugf_mhz=loop.ugf / 1e6,
        gbw_mhz=d["M1"].gm / (2 * math.pi * cc) / 1e6,
        pm_deg=loop.pm,
        noise_nv=noise_density(op, tables) * 1e9,
        idd_ua=idd * 1e6,
        slew_vus=min(d["M5"].id / cc, (d["M7"].id - d["M5"].id) / (inputs.cl + cc)) / 1e6,
        offset_mv=offset_sigma(op) * 1e3,
        systematic_mv=op.systematic_offset * 1e3,
        rz_kohm=1e-3 / (op.g8 + op.g13),
        rz_gm6=d["M6"].gm / (op.g8 + op.g13),
        share13=op.g13 / (op.g8 + op.g13),
        vb_va_mv=(op.nodes["VB"] - op.nodes["VA"]) * 1e3,
        margin9_mv=d["M9"].margin * 1e3,
        id10_error=op.chain_current / (d["M9"].device.w / d["M12"].device.w * inputs.ibias) - 1,
        headroom4_mv=d["M4"].margin * 1e3,
        window_low_mv=d["M5"].margin * 1e3,
        window_high_mv=d["M1"].margin * 1e3,
        cc_pf=cc * 1e12,
    )
    if nvt is not None:
        try:
            overdrive, rz_gm6 = nvt_candidate(op, tables, *nvt)
            figures.update(nvt_overdrive_mv=overdrive * 1e3, nvt_rz_gm6=rz_gm6)
        except TableError as error:
            figures.update(nvt_overdrive_mv=float("nan"), nvt_rz_gm6=float("nan"))
            prediction.error = f"nvt candidate: {error}"
    return prediction
