# ----------------------------------------------------------------------
# squarelaw.py    square-law sizing procedure of the nulling-resistor paper
# ----------------------------------------------------------------------
# The steps follow "Design and Performance Evaluation of 2-Stage OPAMP with
# Nulling Resistor and Miller Capacitance", section IV.B. K' is u Cox, so a
# device in saturation carries ID = K'/2 (W/L) VOV^2 and gm = sqrt(2 K' (W/L) ID).
import json
import math
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .limits import LimitsError, check_kit, load_limits

# Comparisons at a bound allow for rounding of the decimal inputs
ROUNDING = 1e-9

SCALE = {
    "pF": 1e-12, "uA": 1e-6, "uS": 1e-6, "MHz": 1e6, "V/us": 1e6, "mW": 1e-3,
    "V": 1.0, "mV": 1e-3, "ohm": 1.0, "dB": 1.0, "": 1.0, "uA/V2": 1e-6, "1/V": 1.0,
}


class SquareLawError(ValueError):
    pass


# ----------------------------------------------------------------------
# Inputs (SI units)
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Inputs:
    name: str
    kit: str | None
    kn: float
    kp: float
    vtn: float
    vtp: float
    lambda_n: float
    lambda_p: float
    vdd: float
    vss: float
    cl: float
    cc: float
    slew: float
    gbw: float
    icmr_min: float
    icmr_max: float
    gain_db: float
    iref: float
    id10: float
    wl10: float
    idd_max: float | None = None


CONSTANTS = {
    "kn_ua_v2":     ("kn", "uA/V2"),
    "kp_ua_v2":     ("kp", "uA/V2"),
    "vtn_v":        ("vtn", "V"),
    "vtp_v":        ("vtp", "V"),
    "lambda_n_1_v": ("lambda_n", "1/V"),
    "lambda_p_1_v": ("lambda_p", "1/V"),
}
TARGETS = {
    "vdd_v":      ("vdd", "V"),
    "vss_v":      ("vss", "V"),
    "cl_pf":      ("cl", "pF"),
    "cc_pf":      ("cc", "pF"),
    "slew_v_us":  ("slew", "V/us"),
    "gbw_mhz":    ("gbw", "MHz"),
    "icmr_min_v": ("icmr_min", "V"),
    "icmr_max_v": ("icmr_max", "V"),
    "gain_db":    ("gain_db", "dB"),
}
BIAS = {
    "id10_ua": ("id10", "uA"),
    "wl10":    ("wl10", ""),
}
REFERENCE = {"iref_ua": ("iref", "uA")}
DESIGN = {
    "cl_pf":    ("cl", "pF"),
    "cc_pf":    ("cc", "pF"),
    "ibias_ua": ("iref", "uA"),
}
# The baseline's own input common mode, in [squarelaw.bias]: the engine
# chooses its VCM by its search, from [inputs] vcm_v
BASELINE_VCM = {"vcm_v": ("vcm", "V")}
MARGINS = {
    "ugf":       ("ugf", ""),
    "gain_db":   ("gain", "dB"),
    "slew":      ("slew", ""),
    "window_mv": ("window", "mV"),
}
# Rail and window voltages may take either sign
SIGNED = {"vdd", "vss", "icmr_min", "icmr_max", "gain_db"}


def load_inputs(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SquareLawError(f"{path}: {error}") from error

    # A table of targets, or a design file whose targets come from its limits
    if "targets" in data:
        section = data
        kit = data.get("kit")
        if kit is not None:
            kit = _kit(path, kit)
        targets = _table(path, data, "targets", TARGETS)
        bias = {**BIAS, **REFERENCE}
    elif "squarelaw" in data:
        section = data["squarelaw"]
        kit, targets = _design_targets(path, data)
        bias = BIAS
    else:
        raise SquareLawError(f"{path}: neither a [targets] nor a [squarelaw] table")

    values = {**_table(path, section, "constants", CONSTANTS), **targets,
              **_table(path, section, "bias", bias,
                       extra=BASELINE_VCM if "squarelaw" in data else ())}
    inputs = Inputs(name=path.stem, kit=kit, **values)
    _sane(path, inputs)
    return inputs


def _design_targets(path, data):
    inputs = _table(path, data, "inputs", DESIGN, extra={"limits", "corner", "vcm_v", "wiring"})
    inputs.update(_table(path, data["squarelaw"], "bias", BASELINE_VCM, extra=BIAS))
    # The gm/ID engine's own margins share the table; the square law reads its four
    margins = _table(path, data, "margins", MARGINS,
                     extra={"pm_deg", "pm_model_deg", "noise_nv", "offset_mv", "headroom4_mv",
                            "margin9_mv", "margin15_mv"})
    for name in ("ugf", "slew"):
        if margins[name] < 1:
            raise SquareLawError(f"{path}: [margins] {name} = {margins[name]} would ease its limit")
    where = data["inputs"]
    for key in ("limits", "corner"):
        if not isinstance(where.get(key), str):
            raise SquareLawError(f"{path}: [inputs] lacks {key}")
    limits_path = Path(where["limits"])
    if not limits_path.is_absolute():
        limits_path = _project_root(path) / limits_path

    # Limits are read from the locked file, never repeated here
    try:
        limits = load_limits(limits_path)
        corner = limits.corner(where["corner"])
        targets = {
            "vdd": float(corner["vdd"]),
            "vss": 0.0,
            "cl": inputs["cl"],
            "cc": inputs["cc"],
            "slew": limits.bound("slew_rate", "min") * 1e6 * margins["slew"],
            "gbw": limits.bound("unity_gain_frequency", "min") * 1e6 * margins["ugf"],
            "icmr_min": inputs["vcm"] - margins["window"],
            "icmr_max": inputs["vcm"] + margins["window"],
            "gain_db": limits.bound("dc_gain", "min") + margins["gain"],
            "iref": inputs["iref"],
            "idd_max": limits.bound("supply_current", "max") * 1e-6,
        }
    except LimitsError as error:
        raise SquareLawError(str(error)) from error
    return limits.kit, targets


def _project_root(path):
    # A design file sits in designs/, and names the limits from the root
    return path.resolve().parent.parent


def _kit(path, kit):
    try:
        return check_kit(kit, path)
    except LimitsError as error:
        raise SquareLawError(str(error)) from error


def _table(path, data, name, keys, extra=()):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SquareLawError(f"{path}: no [{name}] table")
    values = {}
    for key, (field_name, unit) in keys.items():
        if key not in table:
            raise SquareLawError(f"{path}: [{name}] lacks {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SquareLawError(f"{path}: [{name}] {key} is not a number: {value!r}")
        if field_name not in SIGNED and value <= 0:
            raise SquareLawError(f"{path}: [{name}] {key} must be positive, not {value}")
        values[field_name] = value * SCALE[unit]
    unknown = set(table) - set(keys) - set(extra)
    if unknown:
        raise SquareLawError(f"{path}: [{name}] has unknown keys {', '.join(sorted(unknown))}")
    return values


def _sane(path, inputs):
    if inputs.vdd <= inputs.vss:
        raise SquareLawError(f"{path}: VDD {inputs.vdd:g} V is not above VSS {inputs.vss:g} V")
    if inputs.icmr_min < inputs.vss:
        raise SquareLawError(f"{path}: ICMR(-) {inputs.icmr_min:g} V is below VSS "
                             f"{inputs.vss:g} V, outside the rails")
    if inputs.icmr_max > inputs.vdd:
        raise SquareLawError(f"{path}: ICMR(+) {inputs.icmr_max:g} V is above VDD "
                             f"{inputs.vdd:g} V, outside the rails")
    if inputs.icmr_min >= inputs.icmr_max:
        raise SquareLawError(f"{path}: ICMR(-) {inputs.icmr_min:g} V is not below "
                             f"ICMR(+) {inputs.icmr_max:g} V")


# ----------------------------------------------------------------------
# Record of a step
# ----------------------------------------------------------------------
@dataclass
class Figure:
    name: str
    label: str
    value: float
    unit: str
    equation: str
    note: str = ""

    def shown(self):
        return self.value / SCALE[self.unit]


@dataclass
class Step:
    number: int
    title: str
    figures: list = field(default_factory=list)

    def add(self, name, label, value, unit, equation, note=""):
        self.figures.append(Figure(name, label, value, unit, equation, note))
        return value


@dataclass
class Check:
    name: str
    value: float
    bound: float
    sense: str
    unit: str

    @property
    def met(self):
        if self.sense == "min":
            return self.value >= self.bound
        return self.value <= self.bound


# ----------------------------------------------------------------------
# Steps of section IV.B
# ----------------------------------------------------------------------
def step1_compensation(inputs):
    step = Step(1, "compensation capacitor")
    cc_min = step.add("cc_min", "Cc min = 0.22 CL", 0.22 * inputs.cl, "pF", "(1)")
    if inputs.cc < cc_min * (1 - ROUNDING):
        raise SquareLawError(f"Cc {inputs.cc / 1e-12:g} pF is below 0.22 CL = "
                             f"{cc_min / 1e-12:g} pF (equation 1)")
    step.add("cc", "Cc used", inputs.cc, "pF", "input")
    return step


def step2_tail_current(inputs):
    step = Step(2, "tail current from the slew rate")
    step.add("id5", "ID5 = SR Cc", inputs.slew * inputs.cc, "uA", "(4)")
    return step


def step3_input_gm(inputs):
    step = Step(3, "input transconductance from GBW")
    step.add("gm1", "gm1 = 2 pi GBW Cc", 2 * math.pi * inputs.gbw * inputs.cc, "uS", "(5)")
    return step


def step4_input_pair(inputs, id5, gm1):
    step = Step(4, "M1 and M2 from gm1")
    id1 = step.add("id1", "ID1 = ID5 / 2", id5 / 2, "uA", "circuit")
    step.add("wl1", "(W/L)1,2", gm1 ** 2 / (2 * inputs.kn * id1), "", "(6)")
    step.add("vov1", "VOV1 = 2 ID1 / gm1", 2 * id1 / gm1, "V", "circuit")
    return step


def step5_load_mirror(inputs, id1):
    step = Step(5, "M3 and M4 from the upper ICMR")
    # M1 stays saturated at the top of the window: VSG3 <= VDD - ICMR(+) + VTN
    room = inputs.vdd - inputs.icmr_max - inputs.vtp + inputs.vtn
    step.add("vov3_max", "VDD - ICMR(+) - |VTP| + VTN", room, "V", "(7)")
    if room <= 0:
        raise SquareLawError(f"ICMR(+) {inputs.icmr_max:g} V under VDD {inputs.vdd:g} V "
                             f"leaves M3 no overdrive "
                             f"({room * 1e3:.1f} mV, equation 7)")
    step.add("wl3", "(W/L)3,4", 2 * id1 / (inputs.kp * room ** 2), "", "(7)")
    return step


def step6_tail_source(inputs, id5, id1, wl1):
    step = Step(6, "M5 and M12 from the lower ICMR")
    vov1 = math.sqrt(2 * id1 / (inputs.kn * wl1))
    # M5 sits on VSS, so equation 9 takes ICMR(-) from the lower rail
    vds5 = step.add("vds5_sat", "VDS5(sat)", inputs.icmr_min - inputs.vss - vov1 - inputs.vtn,
                    "V", "(9)")
    if vds5 <= 0:
        raise SquareLawError(f"ICMR(-) {inputs.icmr_min:g} V over VSS {inputs.vss:g} V "
                             f"leaves M5 no saturation voltage "
                             f"({vds5 * 1e3:.1f} mV, equation 9)")
    # Printed equation 8 lacks the 2 of ID = K'/2 (W/L) VOV^2
    wl5 = step.add("wl5", "(W/L)5", 2 * id5 / (inputs.kn * vds5 ** 2), "", "(8)",
                   "factor 2 of the saturation current restored")
    step.add("wl12", "(W/L)12 = (W/L)5 Iref / ID5", wl5 * inputs.iref / id5, "", "mirror")
    return step


def gm6_required(conditions):
    """The greatest of the named gm6 conditions, as (name, value)."""
    if not conditions:
        raise SquareLawError("no gm6 condition")
    return max(conditions.items(), key=lambda item: item[1])


def step7_second_stage(inputs, gm1, id1, wl3):
    step = Step(7, "M6 from gm6")
    conditions = {
        "gm6_zero": step.add("gm6_zero", "10 gm1 (RHP zero at 10 GBW)", 10 * gm1, "uS", "(11)"),
        "gm6_load": step.add("gm6_load", "2.2 gm1 CL/Cc", 2.2 * gm1 * inputs.cl / inputs.cc,
                             "uS", "II.B"),
    }
    chosen, gm6 = gm6_required(conditions)
    step.add("gm6", "gm6, the greater", gm6, "uS", "(11)" if chosen == "gm6_zero" else "II.B")
    gm4 = step.add("gm4", "gm4", math.sqrt(2 * inputs.kp * wl3 * id1), "uS", "(12)")
    step.add("wl6", "(W/L)6 = (W/L)4 gm6/gm4", wl3 * gm6 / gm4, "", "(10)",
             "VSG6 = VSG4, so M4 is balanced")
    step.add("p2", "p2 = gm6 / 2 pi CL", gm6 / (2 * math.pi * inputs.cl), "MHz", "(2)")
    step.add("z1", "z1 = gm6 / 2 pi Cc", gm6 / (2 * math.pi * inputs.cc), "MHz", "(3)")
    return step


def step8_second_stage_current(inputs, gm6, wl6):
    step = Step(8, "ID6")
    step.add("id6", "ID6 = gm6^2 / 2 K'p (W/L)6", gm6 ** 2 / (2 * inputs.kp * wl6), "uA", "(13)")
    return step


def step9_current_sink(wl5, id5, id6):
    step = Step(9, "M7 as a mirror of M5")
    step.add("wl7", "(W/L)7 = (W/L)5 ID6/ID5", wl5 * id6 / id5, "", "(14)")
    return step


def step10_matched_vsg(inputs, wl6, id6):
    step = Step(10, "M11 with VSG11 = VSG6, so VB = VA")
    # M11, M10 and M9 are one branch
    id11 = step.add("id11", "ID11 = ID10", inputs.id10, "uA", "circuit")
    step.add("wl11", "(W/L)11 = (W/L)6 ID11/ID6", wl6 * id11 / id6, "", "(15)")
    return step


def step11_nulling_bias(inputs, wl5, id5):
    step = Step(11, "M10 and M9")
    step.add("wl10", "(W/L)10", inputs.wl10, "", "input")
    step.add("wl9", "(W/L)9 = (W/L)5 ID10/ID5", wl5 * inputs.id10 / id5, "", "(16)")
    return step


def step15_nulling_device(inputs, gm6, wl6, id6):
    step = Step(15, "M8 for Rz")
    # The zero is placed on p2: 1 / Cc (Rz - 1/gm6) = gm6 / CL
    rz = step.add("rz", "Rz = (Cc + CL) / gm6 Cc", (inputs.cc + inputs.cl) / (gm6 * inputs.cc),
                  "ohm", "(17)")
    step.add("rz_gm6", "Rz gm6", rz * gm6, "", "(17)")

    # Printed equation 17 has ID10 outside the root; VSG8 = VSG10 puts it inside
    wl8 = step.add("wl8", "(W/L)8", inputs.cc / (inputs.cc + inputs.cl)
                   * math.sqrt(inputs.wl10 * wl6 * id6 / inputs.id10), "", "(17)",
                   "ID10 under the square root, derived from VSG8 = VSG10")
    overdrive = math.sqrt(2 * inputs.id10 / (inputs.kp * inputs.wl10))
    step.add("rz_eq18", "Rz of M8 at VDS = 0", 1 / (inputs.kp * wl8 * overdrive), "ohm", "(18)")
    return step


def step16_performance(inputs, gm1, gm6, id5, id6):
    # Printed as a second step 11 in the paper
    step = Step(16, "Av and Pdiss")
    lambdas = inputs.lambda_n + inputs.lambda_p
    # Printed equation 19 lacks the square of the lambda sum
    av = step.add("av", "Av = 2 gm2 gm6 / ID5 ID6 (ln + lp)^2",
                  2 * gm1 * gm6 / (id5 * id6 * lambdas ** 2), "", "(19)",
                  "lambda sum squared, one factor for each stage")
    step.add("av_db", "Av", 20 * math.log10(av), "dB", "(19)")
    supply = inputs.vdd - inputs.vss
    step.add("pdiss", "Pdiss = (ID5 + ID6)(VDD - VSS)", (id5 + id6) * supply, "mW", "(20)")
    step.add("idd", "IDD with Iref and the M9 branch", id5 + id6 + inputs.iref + inputs.id10,
             "uA", "circuit")
    return step


# ----------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------
@dataclass
class Record:
    inputs: Inputs
    steps: list
    checks: list

    def figure(self, name):
        for step in self.steps:
            for figure in step.figures:
                if figure.name == name:
                    return figure
        raise KeyError(name)

    def si(self, name):
        return self.figure(name).value

    def value(self, name, unit=None):
        figure = self.figure(name)
        if unit is not None and unit != figure.unit:
            raise ValueError(f"{name} is in {figure.unit}, not {unit}")
        return figure.shown()

    def as_dict(self):
        return {
            "generator": "launchsize squarelaw",
            "source": "Design and Performance Evaluation of 2-Stage OPAMP with Nulling "
                      "Resistor and Miller Capacitance, section IV.B",
            "inputs": asdict(self.inputs),
            "steps": [{"step": step.number, "title": step.title,
                       "figures": [{"name": figure.name, "label": figure.label,
                                    "value": figure.shown(), "unit": figure.unit,
                                    "equation": figure.equation, "note": figure.note}
                                   for figure in step.figures]}
                      for step in self.steps],
            "checks": [{**asdict(check), "met": check.met} for check in self.checks],
        }


def size(inputs):
    record = Record(inputs, [], [])
    si = record.si
    steps = record.steps

    steps += [step1_compensation(inputs), step2_tail_current(inputs), step3_input_gm(inputs)]
    steps.append(step4_input_pair(inputs, si("id5"), si("gm1")))
    steps.append(step5_load_mirror(inputs, si("id1")))
    steps.append(step6_tail_source(inputs, si("id5"), si("id1"), si("wl1")))

    steps.append(step7_second_stage(inputs, si("gm1"), si("id1"), si("wl3")))
    steps.append(step8_second_stage_current(inputs, si("gm6"), si("wl6")))
    steps.append(step9_current_sink(si("wl5"), si("id5"), si("id6")))
    steps.append(step10_matched_vsg(inputs, si("wl6"), si("id6")))
    steps.append(step11_nulling_bias(inputs, si("wl5"), si("id5")))
    steps.append(step15_nulling_device(inputs, si("gm6"), si("wl6"), si("id6")))
    steps.append(step16_performance(inputs, si("gm1"), si("gm6"), si("id5"), si("id6")))

    record.checks.append(Check("gain", record.value("av_db"), inputs.gain_db, "min", "dB"))
    if inputs.idd_max is not None:
        record.checks.append(Check("supply current", record.value("idd", "uA"),
                                   inputs.idd_max / 1e-6, "max", "uA"))
    return record


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def table(record):
    rows = [f"{'step':>4}  {'eq.':<8} {'figure':<40} {'value':>12}  unit"]
    for step in record.steps:
        for figure in step.figures:
            rows.append(f"{step.number:>4}  {figure.equation:<8} {figure.label:<40} "
                        f"{figure.shown():>12.4g}  {figure.unit}")
    for check in record.checks:
        relation = ">=" if check.sense == "min" else "<="
        verdict = "met" if check.met else "MISSED"
        rows.append(f"check {check.name}: {check.value:.4g} {check.unit} {relation} "
                    f"{check.bound:.4g} {check.unit}  {verdict}")
    return "\n".join(rows)


def write(record, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{record.inputs.name}.json"
    path.write_text(json.dumps(record.as_dict(), indent=2) + "\n")
    return path
