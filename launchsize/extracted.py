# ----------------------------------------------------------------------
# extracted.py    engine's predictions against the extracted layout
# ----------------------------------------------------------------------
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sizing
from .limits import LimitsError, named_limits
from .verify import (CONFIG, PREDICTED, RATIO_HIGH, RATIO_LOW, VerifyError, load_predictions,
                     predicted, ratio_verdict)

VALUES = "build/signoff/opamp/spec/values.csv"

# Bench figure of a spec row: the engine's column, short name and unit
FIGURES = {
    "loop.gain_db":     ("gain_db",  "gain",  "dB"),
    "loop.ugf_mhz":     ("ugf_mhz",  "UGF",   "MHz"),
    "loop.pm_deg":      ("pm_deg",   "PM",    "deg"),
    "noise.vn_100k_nv": ("noise_nv", "noise", "nV/rtHz"),
}
COLUMNS  = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("layout", "schematic")
CHANGES  = ("temp", "vdd")


@dataclass(frozen=True)
class Measured:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Comparison:
    figure: str
    row: str
    where: str
    point: str
    unit: str
    predicted: float
    measured: float
    ratio: float
    verdict: str
    printed: int = 1


@dataclass(frozen=True)
class Left:
    figure: str
    row: str
    where: str
    reason: str


# ----------------------------------------------------------------------
# Spec rows
# ----------------------------------------------------------------------
def _read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the {what}: {error.strerror}") from error
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path}: garbled {what}: {error}") from error


def _included(config, data):
    names = data.get("include", [])
    names = [names] if isinstance(names, str) else names
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise VerifyError(f"{config}: include is not a file name or a list of them")
    # Relative names are taken from the project root, above signoff/, as in limits.py
    root = Path(config).resolve().parent.parent
    return [Path(name) if Path(name).is_absolute() else root / name for name in names]


def spec_rows(design, config):
    """{row: (figure, unit)} of the design's limits file and the sign-off
    configuration that includes it."""
    try:
        limits = named_limits(design, _read_toml(design, "design file"))
    except LimitsError as error:
        raise VerifyError(str(error)) from error
    data = _read_toml(config, "sign-off configuration")
    included = [path.resolve() for path in _included(config, data)]
    if limits.path.resolve() not in included:
        raise VerifyError(f"{config}: does not include {limits.path}, the limits file of {design}")

    rows = {}
    sources = [(limits.path, list(limits.specs.values()))]
    sources += [(path, _read_toml(path, "included file").get("spec", []))
                for path in included if path != limits.path.resolve()]
    sources.append((config, data.get("spec", [])))
    for path, entries in sources:
        for entry in entries:
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not name:
                raise VerifyError(f"{path}: a [[spec]] row without a name")
            if name in rows:
                raise VerifyError(f"{path}: spec row {name} is named twice")
            rows[name] = (entry.get("figure", ""), entry.get("unit", ""))

    for figure, (_, _, unit) in FIGURES.items():
        named = [name for name, (found, _) in rows.items() if found == figure]
        if not named:
            raise VerifyError(f"{limits.path}: no spec row measures {figure}")
        for name in named:
            if rows[name][1] != unit:
                raise VerifyError(f"spec row {name} ({figure}) is in {rows[name][1]!r}, "
                                  f"the engine predicts it in {unit}")
    return rows


def design_points(design):
    """Locked corners and crossings of the design, as sizing reads them."""
    try:
        inputs = sizing.load_inputs(design)
    except sizing.SizingError as error:
        raise VerifyError(str(error)) from error
    return list(inputs.corners), list(inputs.crossings)


# ----------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------
def load_values(path, rows):
    """Every line of a spec/values.csv, checked; rows must be named in the spec."""
    path = Path(path)
    found = []
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, [])
            missing = [column for column in COLUMNS if column not in header]
            if missing:
                raise VerifyError(f"{path}: garbled values: the header lacks {', '.join(missing)}")
            end = reader.line_num
            for fields in reader:
                line, end = end + 1, reader.line_num
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise VerifyError(f"{path}: garbled values: line {line} has the wrong count "
                                      "of fields")
                entry = dict(zip(header, (field.strip() for field in fields)))
                found.append(_measured(path, line, entry, rows))
    except FileNotFoundError as error:
        raise VerifyError(f"{path}: no values file; `signoff run {CONFIG}` writes it") from error
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the values: {error.strerror}") from error
    except (csv.Error, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: garbled values: {error}") from error
    if not found:
        raise VerifyError(f"{path}: garbled values: no rows")
    return found


def _measured(path, line, entry, rows):
    name, where = entry["row"], entry["where"]
    if not name:
        raise VerifyError(f"{path}: garbled values: line {line} names no row")
    if not where:
        raise VerifyError(f"{path}: garbled values: line {line} ({name}) names no corner")
    if name not in rows:
        raise VerifyError(f"{path}: line {line}: row {name} is in no spec of the configuration")
    try:
        value = float(entry["value"])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise VerifyError(f"{path}: garbled values: line {line} ({name} at {where}) has value "
                          f"{entry['value']!r}")
    if entry["netlist"] not in NETLISTS:
        raise VerifyError(f"{path}: garbled values: line {line} ({name} at {where}) has netlist "
                          f"{entry['netlist']!r}, not one of {', '.join(NETLISTS)}")
    figure = rows[name][0]
    if figure in FIGURES and entry["unit"] != FIGURES[figure][2]:
        raise VerifyError(f"{path}: garbled values: line {line} ({name} at {where}) is in "
                          f"{entry['unit']!r}, not {FIGURES[figure][2]}")
    return Measured(name, where, value, entry["unit"], entry["netlist"], line)


def parse_where(text):
    """(corner, {name: value}, sample) of signoff's 'ff_cold temp=125 vdd=1.26' or 'tt sample 3'."""
    words = text.split()
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        sample, words = words[-1], words[:-2]
    changes = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value or name in changes:
            raise ValueError(f"cannot read {word!r}")
        changes[name] = value
    if not words or "=" in words[0] or "," in words[0]:
        raise ValueError("no corner first")
    return words[0], changes, sample


def find_point(where, corners, crossings):
    """The engine's point at signoff's place, or (None, the reason it has none)."""
    corner_name, changes, sample = parse_where(where)
    known = {corner.name: corner for corner in corners}
    if corner_name not in known:
        raise ValueError(f"{corner_name} is no locked corner")
    if sample is not None:
        return None, "a mismatch sample, which the engine does not predict"
    if not changes:
        return corner_name, ""
    other = sorted(set(changes) - set(CHANGES))
    if other:
        return None, f"the engine predicts no point with {', '.join(other)} set"
    corner = known[corner_name]
    temp = float(changes.get("temp", corner.temp))
    vdd = float(changes.get("vdd", corner.vdd))
    for point in corners + crossings:
        if (point.process == corner.process and point.passives == corner.passives
                and math.isclose(point.temp, temp, abs_tol=1e-6)
                and math.isclose(point.vdd, vdd, abs_tol=1e-6)):
            return point.name, ""
    return None, (f"no crossing of the design at {corner.process}, {temp:g} C, {vdd:g} V, "
                  f"{corner.passives} R and C")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def ratio(column, guess, value):
    """Prediction over measurement; the gain as a ratio of V/V from its two dB figures."""
    if column == "gain_db":
        return 10 ** ((guess - value) / 20)
    return guess / value if value != 0 else math.inf


def distance(value):
    """How far a ratio lies from 1, either way."""
    return abs(math.log(value)) if 0 < value < math.inf else math.inf


def spread(comparisons):
    """The comparisons with the least and the greatest ratio."""
    least = min(comparisons, key=lambda item: item.ratio)
    greatest = max(comparisons, key=lambda item: item.ratio)
    return least, greatest


def compare(values, rows, corners, crossings, predictions, predicted_path=PREDICTED,
            values_path=VALUES):
    """Comparisons and the rows left out. Every locked corner must have a
    figure of each kind measured on the extracted netlist."""
    ours = [item for item in values if rows[item.row][0] in FIGURES]
    if ours and all(item.netlist != "layout" for item in ours):
        raise VerifyError(f"{values_path}: every figure was measured on the schematic (netlist "
                          "column); this check needs the extracted netlist of `signoff run`")

    # A bench can print one figure twice (meas and echo, rounded apart), and
    # signoff keeps both, so the value farthest from the prediction is taken
    places = {}
    for item in ours:
        places.setdefault((item.row, item.where, item.netlist), []).append(item)

    comparisons, left, measured = [], [], set()
    for (row, where, netlist), items in places.items():
        figure = rows[row][0]
        column, short, unit = FIGURES[figure]
        if netlist != "layout":
            if (row, where, "layout") not in places:
                left.append(Left(short, row, where, "measured on the schematic only"))
            continue
        try:
            point, reason = find_point(where, corners, crossings)
        except ValueError as error:
            raise VerifyError(f"{values_path}: garbled values: line {items[0].line} ({row}) "
                              f"where {where!r}: {error}") from error
        if point is None:
            left.append(Left(short, row, where, reason))
            continue
        guess = predicted(predictions, point, column, predicted_path)
        value, worst = max(((ratio(column, guess, item.value), item.value) for item in items),
                           key=lambda pair: distance(pair[0]))
        comparisons.append(Comparison(short, row, where, point, unit, guess, worst, value,
                                      ratio_verdict(value), len(items)))
        measured.add((figure, point))

    for figure, (_, short, _) in FIGURES.items():
        for corner in corners:
            if (figure, corner.name) not in measured:
                raise VerifyError(f"{values_path}: no {short} ({figure}) at {corner.name} measured "
                                  "on the extracted netlist")

    order = {short: index for index, (_, short, _) in enumerate(FIGURES.values())}
    rank = {corner.name: index for index, corner in enumerate(corners)}
    comparisons.sort(key=lambda item: (order[item.figure], rank.get(item.point, len(rank))))
    return comparisons, left


def write_rows(comparisons, left, out):
    path = Path(out) / "extracted.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("figure", "row", "where", "point", "predicted", "measured", "unit",
                         "printed", "ratio", "verdict"))
        for item in comparisons:
            writer.writerow((item.figure, item.row, item.where, item.point, f"{item.predicted:.5g}",
                             f"{item.measured:.7g}", item.unit, item.printed, f"{item.ratio:.4f}",
                             item.verdict))
        for item in left:
            writer.writerow((item.figure, item.row, item.where, "", "", "", "", "", "",
                             f"not compared: {item.reason}"))
    return path


def check(design, config, values_path, predicted_path, out):
    rows = spec_rows(design, config)
    corners, crossings = design_points(design)
    values = load_values(values_path, rows)
    predictions = load_predictions(predicted_path)
    comparisons, left = compare(values, rows, corners, crossings, predictions, predicted_path,
                                values_path)
    others = sorted({item.row for item in values if rows[item.row][0] not in FIGURES})
    return comparisons, left, others, write_rows(comparisons, left, out)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def table(comparisons):
    lines = [f"{'figure':<7}{'row':<24}{'where':<28}{'point':<16}{'predicted':>10}"
             f"{'measured':>10}  {'unit':<8}{'ratio':>7}  verdict"]
    for item in comparisons:
        lines.append(f"{item.figure:<7}{item.row:<24}{item.where:<28}{item.point:<16}"
                     f"{item.predicted:>10.4g}{item.measured:>10.4g}  {item.unit:<8}"
                     f"{item.ratio:>7.3f}  {item.verdict}")
    return lines


def report(comparisons, left, others, values_path, predicted_path):
    lines = [f"extracted: {predicted_path} against the extracted netlist's figures in {values_path}",
             f"extracted: ratio of prediction to measurement, bounds {RATIO_LOW:g} to "
             f"{RATIO_HIGH:g}; the gain is taken as a ratio of V/V, 10^((predicted - measured)/20)"
             " from the two dB figures",
             "extracted: a crossing row is compared with the design's crossing at the same process, "
             "temperature, supply and R and C (point)"]
    lines += table(comparisons)
    for item in left:
        lines.append(f"extracted: not compared: {item.figure} {item.row} at {item.where}, "
                     f"{item.reason}")
    if others:
        lines.append(f"extracted: rows of figures the engine does not predict here: "
                     f"{', '.join(others)}")
    failed = [item for item in comparisons if item.verdict != "pass"]
    least, greatest = spread(comparisons)
    span = (f"least ratio {least.ratio:.3f} ({least.figure} at {least.where}), greatest "
            f"{greatest.ratio:.3f} ({greatest.figure} at {greatest.where})")
    if failed:
        for item in failed:
            lines.append(f"extracted: FAIL {item.figure} at {item.where}: predicted "
                         f"{item.predicted:.4g} {item.unit}, measured {item.measured:.4g} "
                         f"{item.unit}, ratio {item.ratio:.3f}")
        lines.append(f"extracted: FAIL, {len(failed)} of {len(comparisons)} comparisons outside "
                     f"{RATIO_LOW:g} to {RATIO_HIGH:g}; {span}")
    else:
        lines.append(f"extracted: PASS, {len(comparisons)} of {len(comparisons)} comparisons "
                     f"within {RATIO_LOW:g} to {RATIO_HIGH:g}; {span}")
    return lines, bool(failed)


def run(options):
    try:
        comparisons, left, others, path = check(options.design, options.config, options.extracted,
                                                options.predicted, options.out)
    except VerifyError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    lines, failed = report(comparisons, left, others, options.extracted, options.predicted)
    print("\n".join(lines[:-1]))
    print(f"extracted: wrote {path}")
    print(lines[-1])
    return 1 if failed else 0
