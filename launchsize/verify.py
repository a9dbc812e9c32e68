# ----------------------------------------------------------------------
# verify.py    engine's predictions against the simulated schematic
# ----------------------------------------------------------------------
import argparse
import csv
import json
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import simulate, sizing
from .amplifier import Condition, NETS, POLARITY
from .limits import LimitsError, named_limits, passives
from .tables import workers

DESIGN     = "designs/opamp.toml"
NETLIST    = "cells/miller_opamp.spice"
PREDICTED  = "build/design/predicted.csv"
CONFIG     = "signoff/opamp.toml"
RECORD     = "build/design/miller_opamp.json"
OUT        = "build/design"
RUNS       = "build/verify"
BENCHES    = Path(__file__).resolve().parent.parent / "benches"

DEVICES    = tuple(NETS)
MODEL      = {"n": "msky130_fd_pr__nfet_01v8_lvt", "p": "msky130_fd_pr__pfet_01v8_lvt"}
QUANTITIES = ("gm", "gds", "id", "vds", "vdsat")
POLY       = "XRP"      # poly resistor of the series form, under M13

# The kit's poly is a subcircuit whose x0 holds its head and body as two R elements
POLY_PARTS = ("rhead", "rbody")

# M8 and M13 sit at VDS = 0, where gm vanishes: their conductance is compared
CONDUCTANCE = ("M8", "M13")

RATIO_LOW, RATIO_HIGH = 0.5, 2.0
RZ_TOLERANCE     = 0.10
OFFSET_TOLERANCE = 0.25
SAMPLES          = 40
FIRST_SEED       = 1001     # the sign-off's own offset run takes seeds 1 to 40
GBW_FREQUENCY    = 1e6


class VerifyError(ValueError):
    pass


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def _device(name, quantity):
    polarity = POLARITY.get(name, "n")
    return f"@m.xdut.x{name.lower()}.{MODEL[polarity]}[{quantity}]"


def poly_lines(instance=f"xdut.{POLY.lower()}"):
    """Deck lines that print rpoly_ohm, the poly's resistance at the run's temperature."""
    # Apply the model's tc1 and tc2 here: ngspice reports [resistance] at the
    # model's tnom, which puts the body 3 % high at -40 C and 6 % low at 125 C
    lines = ["let rpoly_ohm = 0"]
    for part in POLY_PARTS:
        element, model = f"@r.{instance}.x0.{part}", f"@{instance}.x0:{part}_model"
        lines += [f"let rpoly_dt = {element}[temp] + {element}[dtemp] - {model}[tnom]",
                  f"let rpoly_ohm = rpoly_ohm + {element}[resistance]"
                  f"*(1 + {model}[tc1]*rpoly_dt + {model}[tc2]*rpoly_dt^2)"]
    return lines + ['echo "rpoly_ohm = $&rpoly_ohm"']


def operating_point_deck(vcm, iref, cload, devices=DEVICES, quantities=QUANTITIES, poly=False):
    """Follower at VCM: every device's bias, the poly's resistance if asked,
    the nodes, and T at 1 MHz."""
    lines = [
        "operating point and mid-band loop gain of miller_opamp",
        f".param vcm = {vcm:g}", f".param iref = {iref:g}", f".param cload = {cload:g}",
        "VDD    vdd    0      {vdd}",
        "IREF   vdd    ibias  {iref}",
        "VINP   inp    0      {vcm}",
        "XDUT   vdd 0 inp inn out ibias miller_opamp",
        "CL     out    0      {cload}",
        "Vprobe inn    out    DC 0 AC 1",
        "Iprobe 0      out    DC 0 AC 0",
        ".control", "set noaskquit", "op",
    ]
    for name in devices:
        for quantity in quantities:
            label = f"{name.lower()}_{quantity}"
            lines += [f"let {label} = {_device(name, quantity)}", f'echo "{label} = $&{label}"']
    if poly:
        lines += poly_lines()
    for node in ("va", "vb", "vc", "vz", "x", "tail", "out"):
        lines += [f"let node_{node} = v(xdut.{node})" if node != "out" else "let node_out = v(out)",
                  f'echo "node_{node} = $&node_{node}"']
    lines += [
        "let idd_ua = -i(vdd)*1e6", 'echo "idd_ua = $&idd_ua"',
        f"ac lin 1 {GBW_FREQUENCY:g} {GBW_FREQUENCY:g}",
        "let tv = -v(out)/v(inn)",
        "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
        f"ac lin 1 {GBW_FREQUENCY:g} {GBW_FREQUENCY:g}",
        "let ifb = -i(vprobe)", "let ti = (1 - ifb)/ifb", "let tv = ac1.tv",
        "let t = (tv*ti - 1)/(tv + ti + 2)",
        f"let gbw_mhz = mag(t)*{GBW_FREQUENCY / 1e6:g}",
        'echo "gbw_mhz = $&gbw_mhz"',
        ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def load_design(path):
    """Corners from the limits file, bench values and the tracking settings."""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path}: {error}") from error
    inputs = design.get("inputs", {})
    try:
        limits = named_limits(path, design)
        corners = [Condition(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                             passives(entry, f"{limits.path}: corner {name}"))
                   for name, entry in limits.corners.items()]
    except LimitsError as error:
        raise VerifyError(str(error)) from error
    values = {}
    for key in ("cl_pf", "ibias_ua"):
        value = inputs.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise VerifyError(f"{path}: [inputs] {key} is missing or not a positive number")
        values[key] = float(value)
    return corners, values, design


def has_poly(netlist):
    """Whether the schematic holds the poly resistor of the series form."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: cannot read the netlist: {error}") from error
    return any(line.split()[:1] == [POLY] for line in text.upper().splitlines())


def record_vcm(path):
    """The VCM that the engine chose, from its sizing record, in V."""
    try:
        return sizing.record_vcm(path)
    except sizing.SizingError as error:
        raise VerifyError(str(error)) from error


def load_predictions(path):
    """{point: {column: text}} from predicted.csv. A row is named by its first line in the file."""
    path = Path(path)
    found, lines = {}, {}
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, [])
            if "point" not in header:
                raise VerifyError(f"{path}: garbled predictions: no header with a point column")
            end = reader.line_num
            for fields in reader:
                line, end = end + 1, reader.line_num
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise VerifyError(f"{path}: garbled predictions: line {line} has the wrong "
                                      "count of fields")
                row = dict(zip(header, fields))
                point = row["point"]
                if not point.strip():
                    raise VerifyError(f"{path}: garbled predictions: line {line} names no point")
                if point in found:
                    raise VerifyError(f"{path}: garbled predictions: {point} on lines "
                                      f"{lines[point]} and {line}")
                found[point], lines[point] = row, line
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the predictions: {error.strerror}") from error
    except (csv.Error, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: garbled predictions: {error}") from error
    if not found:
        raise VerifyError(f"{path}: garbled predictions: no rows")
    return found


def predicted(predictions, point, column, path=PREDICTED):
    row = predictions.get(point)
    if row is None:
        raise VerifyError(f"{path}: no prediction at {point}")
    if row.get("error"):
        raise VerifyError(f"{path}: no prediction at {point}: {row['error']}")
    text = row.get(column)
    if text is None:
        raise VerifyError(f"{path}: no column {column}")
    try:
        value = float(text)
    except ValueError as error:
        raise VerifyError(f"{path}: garbled {column} at {point}: {text!r}") from error
    if not math.isfinite(value):
        raise VerifyError(f"{path}: {column} at {point} is {text}")
    return value


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------
def ratio_verdict(ratio):
    return "pass" if RATIO_LOW <= ratio <= RATIO_HIGH else "fail"


def simulated_value(op, key, corner):
    if key not in op:
        raise VerifyError(f"{corner}: the operating point lacks {key}")
    value = op[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{corner}: the operating point has {key} = {value!r}")
    return float(value)


def simulated_rz_gm6(op, corner, poly=False):
    """gm6 Rz, with Rz that of M8 beside M13, or beside M13 and the poly in series."""
    branch = simulated_value(op, "m13_gds", corner)
    if poly:
        if "rpoly_ohm" not in op:
            raise VerifyError(f"{corner}: the schematic has the poly {POLY}, but the operating "
                              "point lacks its resistance rpoly_ohm")
        resistance = simulated_value(op, "rpoly_ohm", corner)
        if resistance <= 0:
            raise VerifyError(f"{corner}: the operating point has rpoly_ohm = {resistance:g}")
        branch = 1 / (1 / branch + resistance) if branch > 0 else 0.0
    conductance = simulated_value(op, "m8_gds", corner) + branch
    if conductance <= 0:
        raise VerifyError(f"{corner}: the nulling pair conducts nothing")
    return simulated_value(op, "m6_gm", corner) / conductance


def compare_corner(corner, op, predictions, path=PREDICTED, poly=False):
    """Rows of verified.csv at one corner: (corner, figure, predicted, simulated, ratio, verdict).
    With poly, Rz holds the series form's poly, which has a row of its own."""
    rows = []
    for name in DEVICES:
        if name in CONDUCTANCE:
            figure, column, key = f"gds {name}", f"gds_{name.lower()}_us", f"{name.lower()}_gds"
        else:
            figure, column, key = f"gm {name}", f"gm_{name.lower()}_us", f"{name.lower()}_gm"
        value = abs(simulated_value(op, key, corner)) * 1e6
        guess = predicted(predictions, corner, column, path)
        ratio = guess / value if value > 0 else math.inf
        rows.append((corner, figure, guess, value, ratio, ratio_verdict(ratio)))
    for figure, column, key in (("noise at 100 kHz", "noise_nv", "vn_100k_nv"),
                                ("GBW", "gbw_mhz", "gbw_mhz")):
        value = simulated_value(op, key, corner)
        guess = predicted(predictions, corner, column, path)
        ratio = guess / value if value > 0 else math.inf
        rows.append((corner, figure, guess, value, ratio, ratio_verdict(ratio)))
    value = simulated_rz_gm6(op, corner, poly)
    guess = predicted(predictions, corner, "rz_gm6", path)
    ratio = guess / value
    rows.append((corner, "Rz gm6", guess, value, ratio,
                 "pass" if abs(ratio - 1) <= RZ_TOLERANCE else "fail"))
    if poly:
        value = simulated_value(op, "rpoly_ohm", corner) / 1e3
        guess = predicted(predictions, corner, "rpoly_kohm", path)
        ratio = guess / value
        rows.append((corner, "R poly", guess, value, ratio,
                     "pass" if abs(ratio - 1) <= RZ_TOLERANCE else "fail"))
    return rows


def offset_row(corner, samples, predictions, path=PREDICTED):
    if len(samples) < 2:
        raise VerifyError(f"{corner}: {len(samples)} offset samples, need at least 2")
    sigma = statistics.stdev(samples)
    guess = predicted(predictions, corner, "offset_mv", path)
    ratio = guess / sigma
    return (corner, f"offset sigma, {len(samples)} samples", guess, sigma, ratio,
            "pass" if abs(ratio - 1) <= OFFSET_TOLERANCE else "fail")


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
def bench_text(name):
    path = BENCHES / name
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: cannot read the bench: {error}") from error


def simulate_corner(corner, values, netlist, folder, noise=True, devices=DEVICES):
    deck = operating_point_deck(values["vcm_v"], values["ibias_ua"] * 1e-6, values["cl_pf"] * 1e-12,
                                devices, poly=has_poly(netlist))
    figures = simulate.run_deck(deck, netlist, corner, Path(folder) / "op")
    if not noise:
        return figures
    noise = simulate.run_deck(bench_text("noise.sp"), netlist, corner, Path(folder) / "noise")
    if "vn_100k_nv" not in noise:
        raise VerifyError(f"{corner.name}: the noise bench printed no vn_100k_nv")
    figures["vn_100k_nv"] = noise["vn_100k_nv"]
    return figures


def simulate_offset(corner, netlist, folder, samples=SAMPLES, first=FIRST_SEED, jobs=1):
    """Offset of each mismatch sample in mV, one ngspice run a seed, with the
    kit's mismatch section of the corner."""
    mismatch = Condition(corner.name, f"{corner.process}_mm", corner.temp, corner.vdd, "nom")
    title, _, body = bench_text("offset.sp").partition("\n")

    def one(seed):
        text = f"{title}\n.option seed={seed}\n{body}"
        found = simulate.run_deck(text, netlist, mismatch, Path(folder) / f"seed_{seed}")
        if "vos_mv" not in found:
            raise VerifyError(f"{corner.name}: seed {seed} printed no vos_mv")
        return found["vos_mv"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(first, first + samples)))


def write_points(points, out):
    path = Path(out) / "operating_points.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(points, indent=1, sort_keys=True) + "\n")
    return path


def write_rows(rows, out):
    path = Path(out) / "verified.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "figure", "predicted", "simulated", "ratio", "verdict"))
        for corner, figure, guess, value, ratio, verdict in rows:
            writer.writerow((corner, figure, f"{guess:.5g}", f"{value:.5g}", f"{ratio:.4f}", verdict))
    return path


def verify(design, netlist, predictions_path, out, runs, only_points=False, jobs=None,
           record=RECORD):
    corners, values, _ = load_design(design)
    # The engine's design runs at the VCM that its search chose; the design
    # file's vcm_v is where its steps start (and the square-law baseline's)
    values["vcm_v"] = record_vcm(record)
    jobs = jobs or workers()
    if not Path(netlist).is_file():
        raise VerifyError(f"{netlist}: no netlist")
    poly = has_poly(netlist)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(simulate_corner, corner, values, netlist,
                                            Path(runs) / corner.name, not only_points)
                   for corner in corners}
        points = {name: future.result() for name, future in futures.items()}
    written = [write_points(points, out)]
    if only_points:
        return written, []
    predictions = load_predictions(predictions_path)
    rows = []
    for corner in corners:
        rows += compare_corner(corner.name, points[corner.name], predictions, predictions_path,
                               poly)
    typical = corners[0]
    samples = simulate_offset(typical, netlist, Path(runs) / "offset", jobs=jobs)
    rows.append(offset_row(typical.name, samples, predictions, predictions_path))
    written.append(write_rows(rows, out))
    return written, rows


# ----------------------------------------------------------------------
# Square-law sizing, kept as data for the study of the two methods
# ----------------------------------------------------------------------
SQUARE_LAW_LENGTH = 1.0     # um; the procedure gives W/L alone
SQUARE_LAW_FINGER = 20.0    # widest finger, um
SQUARE_LAW_RATIOS = {"M1": "wl1", "M2": "wl1", "M3": "wl3", "M4": "wl3", "M5": "wl5",
                     "M6": "wl6", "M7": "wl7", "M8": "wl8", "M9": "wl9", "M10": "wl10",
                     "M11": "wl11", "M12": "wl12"}
SQUARE_LAW_FIGURES = (("gm M1", "gm1", "m1_gm", 1e-6), ("gm M4", "gm4", "m4_gm", 1e-6),
                      ("gm M6", "gm6", "m6_gm", 1e-6), ("supply current", "idd", "idd_ua", 1.0))


def squarelaw_figures(path):
    """{name: value} of every step of a square-law record."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        return {figure["name"]: float(figure["value"])
                for step in record["steps"] for figure in step["figures"]}
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the square-law record: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{path}: garbled square-law record: {error}") from error


def squarelaw_netlist(figures):
    """miller_opamp at the square-law ratios, every L at SQUARE_LAW_LENGTH; no M13."""
    from .amplifier import MIM, MODEL, mim_side
    lines = ["* miller_opamp at the square-law sizes, written by launchsize verify --squarelaw",
             ".subckt miller_opamp VDD VSS INP INN OUT IBIAS"]
    for name, key in SQUARE_LAW_RATIOS.items():
        if key not in figures:
            raise VerifyError(f"the square-law record has no {key}")
        width = figures[key] * SQUARE_LAW_LENGTH
        fingers = max(1, math.ceil(width / SQUARE_LAW_FINGER))
        drain, gate, source, body = NETS[name]
        model = MODEL[POLARITY.get(name, "n")]
        lines.append(f"X{name} {drain} {gate} {source} {body} {model} W={width:.3f} "
                     f"L={SQUARE_LAW_LENGTH:g} nf={fingers}")
    side = mim_side(figures["cc"] * 1e-12)
    lines += [f"XCC VZ OUT {MIM} W={side:.2f} L={side:.2f}", ".ends", ""]
    return "\n".join(lines)


def squarelaw_comparison(design, record, out, runs, jobs=None):
    """Rows of the square-law predictions against its simulated schematic; misses are data."""
    corners, values, data = load_design(design)
    # The baseline runs at its own VCM, that of [squarelaw.bias]
    vcm = data.get("squarelaw", {}).get("bias", {}).get("vcm_v")
    if (isinstance(vcm, bool) or not isinstance(vcm, (int, float)) or not math.isfinite(vcm)
            or vcm <= 0):
        raise VerifyError(f"{design}: [squarelaw.bias] vcm_v is missing or not a positive number")
    values["vcm_v"] = float(vcm)
    figures = squarelaw_figures(record)
    netlist = Path(runs) / "squarelaw.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(squarelaw_netlist(figures))
    gbw = figures["gm1"] * 1e-6 / (2 * math.pi * figures["cc"] * 1e-12) / 1e6
    rows = []

    def one(corner):
        try:
            return simulate_corner(corner, values, netlist, Path(runs) / f"squarelaw_{corner.name}",
                                   noise=False, devices=tuple(SQUARE_LAW_RATIOS))
        except simulate.SimulationError as error:
            return {"error": str(error)}

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        points = dict(zip((corner.name for corner in corners), pool.map(one, corners)))
    for corner in corners:
        op = points[corner.name]
        entries = [(label, figures[key], key_sim, scale) for label, key, key_sim, scale
                   in SQUARE_LAW_FIGURES] + [("GBW", gbw, "gbw_mhz", 1.0)]
        for label, guess, key, scale in entries:
            if "error" in op:
                rows.append((corner.name, label, guess, math.nan, math.nan, "no operating point"))
                continue
            value = abs(simulated_value(op, key, corner.name)) / scale
            ratio = guess / value if value > 0 else math.inf
            rows.append((corner.name, label, guess, value, ratio, ratio_verdict(ratio)))
    path = Path(out) / "verified_squarelaw.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "figure", "predicted", "simulated", "ratio", "verdict"))
        for corner, label, guess, value, ratio, verdict in rows:
            writer.writerow((corner, label, f"{guess:.5g}", f"{value:.5g}", f"{ratio:.4f}", verdict))
    return path, rows


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def run(options):
    if options.extracted:
        # Imported here, because extracted reads its predictions through this module
        from . import extracted
        return extracted.run(options)
    if options.squarelaw:
        try:
            path, rows = squarelaw_comparison(options.design, options.squarelaw, options.out,
                                              options.runs, options.jobs)
        except VerifyError as error:
            print(f"verify: {error}", file=sys.stderr)
            return 2
        missed = [row for row in rows if row[5] != "pass"]
        print(f"verify: wrote {path}; the square-law sizing misses {len(missed)} of {len(rows)} "
              "comparisons, kept as data")
        return 0
    try:
        written, rows = verify(options.design, options.netlist, options.predicted, options.out,
                               options.runs, options.points_only, options.jobs, options.record)
    except (VerifyError, simulate.SimulationError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"verify: wrote {path}")
    failed = [row for row in rows if row[5] != "pass"]
    for corner, figure, guess, value, ratio, _ in failed:
        print(f"verify: FAIL {figure} at {corner}: predicted {guess:.4g}, simulated {value:.4g}, "
              f"ratio {ratio:.3f}")
    if rows:
        print(f"verify: {len(rows) - len(failed)} of {len(rows)} comparisons within their bounds")
    return 1 if failed else 0


def _arguments(parser):
    parser.add_argument("design", nargs="?", default=DESIGN, help="design file")
    parser.add_argument("--netlist", default=NETLIST, help="amplifier schematic")
    parser.add_argument("--predicted", default=PREDICTED, help="the engine's predictions")
    parser.add_argument("--record", default=RECORD, help="the engine's sizing record (its VCM)")
    parser.add_argument("--out", default=OUT, help="folder of verified.csv")
    parser.add_argument("--runs", default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--points-only", action="store_true",
                        help="simulate the operating points alone, for the tracking check")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    parser.add_argument("--squarelaw", metavar="RECORD",
                        help="compare a square-law record with its own schematic instead (data only)")
    parser.add_argument("--extracted", metavar="VALUES_CSV",
                        help="compare the predictions with signoff's figures of the extracted "
                             "netlist (spec/values.csv) instead")
    parser.add_argument("--config", default=CONFIG,
                        help="sign-off configuration whose rows name the figures of --extracted")


def add_command(subparsers):
    command = subparsers.add_parser("verify", help="predictions against the simulated schematic, "
                                    "or against the extracted netlist's figures")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.verify")
    _arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
