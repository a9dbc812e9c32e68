# ----------------------------------------------------------------------
# extracted.py    characterisation runs on the extracted amplifier
# ----------------------------------------------------------------------
import argparse
import json
import math
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import benches, limits, simulate, sizing, wiring
from ..tables import workers
from . import loop_gain, report

DESIGN    = "designs/opamp.toml"
RECORD    = "build/design/miller_opamp.json"
NETLIST   = "build/extracted/miller_opamp.spice"
SCHEMATIC = loop_gain.NETLIST
LIMITS    = "signoff/opamp.limits.toml"
CELL      = "miller_opamp"
RUNS      = Path(tempfile.gettempdir()) / "extracted_runs"
TIMEOUT   = 600

# Rz is read from a test current into VZ at this frequency, where Cc and the
# wiring capacitance are open beside the nulling network
RZ_HERTZ    = 1.0
RZ_PHASE    = 0.01          # largest imaginary part over real part of VZ - VA
RZ_FIGURES  = ("gain_db", "ugf_mhz", "pm_deg", "gm6_ms", "rz_kohm", "rz_imag_kohm", "rz_gm6")

# Columns of a run.sh table that every point must carry as numbers
GRID_KEYS    = ("corner", "passives", "temp", "vdd")
GRID_FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "crossings", "idd_ua")

# Rows of the limits file that judge a grid point: figure, row, side
GRID_LIMITS = (("gain_db", "dc_gain", "min"), ("ugf_mhz", "unity_gain_frequency", "min"),
               ("pm_deg", "phase_margin", "min"), ("idd_ua", "supply_current", "max"))


class RunError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Transistors of a netlist
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Finger:
    """One MOS instance as written: an extracted finger, or a schematic device of nf fingers."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    count: int


@dataclass(frozen=True)
class Device:
    """A transistor of the design, by its model, gate net and the nets of its
    physical drain and source."""
    name: str
    model: str
    gate: str
    drain: str
    source: str


M6 = Device("M6", "sky130_fd_pr__pfet_01v8_lvt", "va", "out", "vdd")
M1 = Device("M1", "sky130_fd_pr__nfet_01v8_lvt", "inn", "x", "tail")


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {what} = {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RunError(f"{where}: {what} = {text}")
    return value


def read_fingers(path, cell=CELL):
    """Every MOS instance of one subcircuit, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    try:
        lines = wiring.logical_lines(path, text)
    except wiring.WiringError as error:
        raise RunError(str(error)) from None

    fingers, inside, closed = [], False, False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if keyword == ".ends" and inside:
            inside, closed = False, True
            continue
        if not inside or not keyword.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1] if plain else ""
        if "__nfet_" not in model.lower() and "__pfet_" not in model.lower():
            continue
        nodes = plain[:-1]
        if len(nodes) != 4:
            raise RunError(f"{where}: {words[0]} has {len(nodes)} nodes, not drain, gate, "
                           "source and body")
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        for key in ("w", "l"):
            if key not in parameters:
                raise RunError(f"{where}: {words[0]} has no {key}")
        count = _number(parameters.get("nf", "1"), "nf", where)
        if count != int(count):
            raise RunError(f"{where}: nf = {parameters['nf']} is not a whole number")
        fingers.append(Finger(words[0], model.lower(), *nodes,
                              _number(parameters["w"], "w", where),
                              _number(parameters["l"], "l", where), int(count)))
    if not closed:
        raise RunError(f"{path}: no complete subcircuit {cell}")
    return fingers


def fingers_of(fingers, device):
    """The fingers of a device, each with whether its netlist drain is the
    device's physical source. Magic writes drain and source of a finger in
    either order."""
    found = []
    for finger in fingers:
        if finger.model != device.model or wiring.net_of(finger.gate) != device.gate:
            continue
        ends = (wiring.net_of(finger.drain), wiring.net_of(finger.source))
        if ends == (device.drain, device.source):
            found.append((finger, False))
        elif ends == (device.source, device.drain):
            found.append((finger, True))
    return found


def record_size(record, name):
    """Width, length and fingers of one device of the sizing record."""
    path = Path(record)
    try:
        entry = json.loads(path.read_text())["devices"][name]
        return float(entry["w"]), float(entry["l"]), int(entry["fingers"])
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"{path}: no width, length and fingers of {name} ({error})") from None


def device_fingers(netlist, device, record, cell=CELL):
    """Fingers of a device, which must add up to its width and fingers in the
    sizing record, all at its length."""
    found = fingers_of(read_fingers(netlist, cell), device)
    width, length, count = record_size(record, device.name)
    described = (f"{device.name} ({device.model}, gate on {device.gate}, channel from "
                 f"{device.drain} to {device.source})")
    if not found:
        raise RunError(f"{netlist}: no finger of {described}")
    total = sum(finger.width for finger, _ in found)
    fingers = sum(finger.count for finger, _ in found)
    lengths = sorted({finger.length for finger, _ in found})
    if (fingers != count or not math.isclose(total, width, rel_tol=1e-6)
            or any(not math.isclose(value, length, rel_tol=1e-6) for value in lengths)):
        raise RunError(f"{netlist}: {described} has {fingers} fingers, {total:g} um wide, L "
                       f"{', '.join(f'{value:g}' for value in lengths)} um; the record {record} "
                       f"gives {count} fingers, {width:g} um, L {length:g} um")
    return found


def parameter(top, finger, name):
    return f"@m.{top}.{finger.name.lower()}.m{finger.model}[{name}]"


def sum_lines(vector, terms):
    return "".join([f"let {vector} = 0\n", *(f"let {vector} = {vector} + {term}\n"
                                              for term in terms)])


# ----------------------------------------------------------------------
# Grid of run.sh
# ----------------------------------------------------------------------
def read_grid(path):
    """Rows of a run.sh table. Gain, UGF, PM, crossings and IDD must be
    numbers at every point, while another figure may be na."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise RunError(f"{path}: no header line")
    _, header = lines[0]
    missing = [name for name in GRID_KEYS + GRID_FIGURES if name not in header]
    if missing:
        raise RunError(f"{path}: the header lacks {', '.join(missing)}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise RunError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        row = dict(zip(header, words))
        for name in GRID_FIGURES + ("temp", "vdd"):
            try:
                value = float(row[name])
            except ValueError:
                raise RunError(f"{path}:{number}: {name} = {row[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: {name} = {row[name]}")
            row[name] = value
        rows.append(row)
    if not rows:
        raise RunError(f"{path}: no points")
    return rows


def grid_bounds(path=LIMITS):
    try:
        found = limits.load_limits(path)
        return {figure: (side, float(found.bound(spec, side)))
                for figure, spec, side in GRID_LIMITS}
    except limits.LimitsError as error:
        raise RunError(str(error)) from None


def point_text(row):
    return f"{row['corner']}, {row['temp']:g} C, {row['vdd']:g} V, {row['passives']}"


def grid_summary(rows, bounds):
    """Least gain, UGF and PM and greatest IDD with their points, the points
    that miss a bound, and those with more than one unity crossing."""
    if not rows:
        raise RunError("no points to judge")
    extremes = {}
    for figure, (side, _) in bounds.items():
        pick = min if side == "min" else max
        extremes[figure] = pick(rows, key=lambda row: row[figure])
    misses = []
    for row in rows:
        missed = [figure for figure, (side, bound) in bounds.items()
                  if (row[figure] < bound if side == "min" else row[figure] > bound)]
        if missed:
            misses.append((row, missed))
    crossings = [row for row in rows if row["crossings"] != 1]
    return extremes, misses, crossings


def grid_text(path, bounds_path=LIMITS):
    rows = read_grid(path)
    bounds = grid_bounds(bounds_path)
    extremes, misses, crossings = grid_summary(rows, bounds)
    units = {"gain_db": "dB", "ugf_mhz": "MHz", "pm_deg": "deg", "idd_ua": "uA"}
    lines = [f"{len(rows)} points of {path}"]
    for figure, (side, bound) in bounds.items():
        row = extremes[figure]
        word = "least" if side == "min" else "greatest"
        lines.append(f"{word:8s} {figure:8s} {row[figure]:8.3f} {units[figure]:3s} at "
                     f"{point_text(row)} ({side} {bound:g})")
    for row, missed in misses:
        lines.append(f"miss {point_text(row)}: " + ", ".join(
            f"{figure} {row[figure]:.3f}" for figure in missed))
    if not misses:
        lines.append("no point misses a bound")
    lines += [f"{row['crossings']:g} unity crossings at {point_text(row)}" for row in crossings]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Rz gm6 (study 2)
# ----------------------------------------------------------------------
# Below the loop's bandwidth a current into VZ can only return to VA through
# the nulling network, since Cc and the wiring capacitance are open, so
# (VZ - VA)/I is Rz at the loop's own operating point. With no current
# through the network, VDS is zero and moving either end is the same.
RZ_BENCH = """\
Rz and gm6 of miller_opamp in the unity follower

.param vcm   = {vcm:g}
.param iref  = {iref:g}
.param cload = {cload:g}

VDD    vdd    0      {{vdd}}
VCM    inp    0      {{vcm}}
IREF   vdd    ibias  {{iref}}
XAMP   vdd 0 inp inn out ibias miller_opamp
CL     out    0      {{cload}}

* loop probe, OUT drives INN through Vprobe
Vprobe inn    out    DC 0 AC 1
Iprobe 0      out    DC 0 AC 0

* test current into VZ, off until the loop gain is done
INULL  0      xamp.vz  DC 0 AC 0

.control
set num_threads = 1
set noaskquit

* gm6 over the fingers of M6
op
{gm6}
* loop gain
{loop}let ugf_mhz = ugf_hz/1e6
echo "RESULT gain_db = $&gain_db"
echo "RESULT ugf_mhz = $&ugf_mhz"
echo "RESULT pm_deg = $&pm_deg"

* 1 A into VZ, the probe quiet
alter @iprobe[acmag] = 0
alter @inull[acmag] = 1
ac lin 1 {hertz:g} {hertz:g}
let rz           = real(v(xamp.vz) - v(xamp.va))
let rz_kohm      = rz/1e3
let rz_imag_kohm = imag(v(xamp.vz) - v(xamp.va))/1e3
let gm6_ms       = op1.gm6*1e3
let rz_gm6       = op1.gm6*rz
echo "RESULT gm6_ms = $&gm6_ms"
echo "RESULT rz_kohm = $&rz_kohm"
echo "RESULT rz_imag_kohm = $&rz_imag_kohm"
echo "RESULT rz_gm6 = $&rz_gm6"
quit
.endc
.end
"""


def rz_deck(fingers, values):
    terms = [parameter("xamp", finger, "gm") for finger, _ in fingers]
    return RZ_BENCH.format(vcm=values["vcm_v"], iref=values["ibias_ua"] * 1e-6,
                           cload=values["cl_pf"] * 1e-12, gm6=sum_lines("gm6", terms).rstrip(),
                           loop=benches.double_injection(), hertz=RZ_HERTZ)


def rz_results(log, where="the log"):
    """Figures of one run. A missing or garbled figure, an Rz that is not
    positive or a VZ - VA with a phase fails the run."""
    figures = report.result_lines(log, where, RunError)
    missing = [name for name in RZ_FIGURES if name not in figures]
    if missing:
        raise RunError(f"{where}: missing {', '.join(missing)}")
    if figures["rz_kohm"] <= 0 or figures["gm6_ms"] <= 0:
        raise RunError(f"{where}: Rz of {figures['rz_kohm']:g} kohm, gm6 of "
                       f"{figures['gm6_ms']:g} mS")
    if abs(figures["rz_imag_kohm"]) > RZ_PHASE * figures["rz_kohm"]:
        raise RunError(f"{where}: VZ - VA of {figures['rz_kohm']:g} + "
                       f"{figures['rz_imag_kohm']:g}j kohm is not a resistance")
    return figures


def run_deck(text, netlist, point, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        simulate.run_deck(text, netlist, point, folder, timeout=TIMEOUT)
    except simulate.SimulationError as error:
        raise RunError(str(error)) from error
    log = folder / simulate.LOG
    return log.read_text(), log


def study_points(design):
    try:
        inputs = sizing.load_inputs(design)
    except sizing.SizingError as error:
        raise RunError(str(error)) from error
    return list(inputs.corners) + list(inputs.crossings)


def bench_values(design, record):
    try:
        return benches.load_inputs(design, record)
    except benches.BenchError as error:
        raise RunError(str(error)) from error


def rz_runs(design, record, netlist, runs, jobs):
    points = study_points(design)
    values = bench_values(design, record)
    fingers = device_fingers(netlist, M6, record)
    text = rz_deck(fingers, values)

    def one(point):
        log, where = run_deck(text, netlist, point, Path(runs) / point.name)
        return point, rz_results(log, where)

    return fingers, values, report.run_parallel(one, points, jobs)


def rz_text(fingers, values, results):
    turned = sum(swapped for _, swapped in fingers)
    lines = [f"gm6 is summed over {len(fingers)} instances of M6 "
             f"({sum(finger.count for finger, _ in fingers)} fingers, {turned} written with "
             f"drain and source swapped); VCM {values['vcm_v']:g} V",
             f"{'point':16s} {'process, T, VDD, R and C':26s} {'gm6 (mS)':>9s} "
             f"{'Rz (kohm)':>9s} {'Rz gm6':>7s} {'PM (deg)':>8s} {'UGF (MHz)':>9s} "
             f"{'gain (dB)':>9s}"]
    for point, figures in results:
        where = f"{point.process}, {point.temp:g} C, {point.vdd:g} V, {point.passives}"
        lines.append(f"{point.name:16s} {where:26s} {figures['gm6_ms']:9.3f} "
                     f"{figures['rz_kohm']:9.4f} {figures['rz_gm6']:7.3f} "
                     f"{figures['pm_deg']:8.2f} {figures['ugf_mhz']:9.2f} "
                     f"{figures['gain_db']:9.2f}")
    spread = [figures["rz_gm6"] for _, figures in results]
    lines.append(f"Rz gm6 {min(spread):.3f} to {max(spread):.3f}, greatest over least "
                 f"{max(spread) / min(spread):.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Probe against the broken loop at tt (study 3)
# ----------------------------------------------------------------------
def operating_lines(fingers):
    """Op-point capacitances of M1 summed over its fingers, under the names
    that the study's follower deck prints. ngspice gives the intrinsic cgs
    and cgd of the physical source and drain, but the overlap cgso and cgdo
    of the terminals as written, so the overlaps of a swapped finger are
    exchanged."""
    terms = {name: [] for name in loop_gain.CAPACITANCES}
    for finger, swapped in fingers:
        for name in loop_gain.CAPACITANCES:
            read = {"cgso": "cgdo", "cgdo": "cgso"}.get(name, name) if swapped else name
            terms[name].append(parameter("xdut", finger, read))
    return ("op\n" + "".join(sum_lines(f"{name}1", terms[name]) for name in terms)
            + "".join(f'echo "RESULT {name}1 = $&{name}1"\n' for name in terms))


def loop_decks(values, fingers, schematic=SCHEMATIC):
    """The study's decks of the probe and the broken loop, the follower's with
    the lines of M1 read over its fingers."""
    decks = {}
    for config in loop_gain.CONFIGS:
        for method in ("probe", "broken"):
            try:
                text = loop_gain.deck(config, method, values, schematic)
            except loop_gain.StudyError as error:
                raise RunError(str(error)) from error
            if config == "follower" and method == "broken":
                old = loop_gain.operating_lines(schematic)
                if text.count(old) != 1:
                    raise RunError("the study's follower deck has changed; no single place "
                                   "for the lines of M1")
                text = text.replace(old, operating_lines(fingers))
            decks[(config, method)] = text
    return decks


def loop_runs(design, record, netlist, runs, jobs, schematic=SCHEMATIC):
    points = {point.name: point for point in study_points(design)}
    if loop_gain.TYPICAL not in points:
        raise RunError(f"{design}: no corner {loop_gain.TYPICAL}")
    point = points[loop_gain.TYPICAL]
    values = bench_values(design, record)
    fingers = device_fingers(netlist, M1, record)
    decks = loop_decks(values, fingers, schematic)

    def one(key):
        folder = Path(runs) / f"{key[0]}_{key[1]}"
        log, where = run_deck(decks[key], netlist, point, folder)
        return key, folder, report.result_lines(log, where, RunError)

    done = {key: (folder, printed) for key, folder, printed in report.run_parallel(one, decks, jobs)}
    return point, fingers, loop_analysis(done), wiring_of(netlist)


def loop_analysis(done):
    """PM, UGF and gain of each loop, and the input capacitance of the
    follower from the admittance and from M1's operating point."""
    figures = {}
    for (config, method), (folder, printed) in done.items():
        where = f"{config} {method}"
        frequency, t = loop_gain.read_vectors(folder / f"{method}.raw", ["t"])
        figures[(config, method)] = loop_gain.loop_figures(frequency, t, where)
        if method == "probe":
            measured = printed.get("pm_deg")
            if measured is None:
                raise RunError(f"{where}: ngspice printed no pm_deg")
            if abs(measured - figures[(config, method)]["pm_deg"]) > loop_gain.MEASURE_DEG:
                raise RunError(f"{where}: ngspice's measure reads {measured:.3f} deg and the "
                               f"reader {figures[(config, method)]['pm_deg']:.3f} deg")

    folder, printed = done[("follower", "broken")]
    frequency, y, tail, drain = loop_gain.read_vectors(folder / "broken.raw", ["y", "gtail", "gx"])
    at = figures[("follower", "probe")]["ugf_mhz"] * 1e6
    capacitance = np.imag(y) / (2 * np.pi * frequency)
    tail_gain = loop_gain.interpolate_log(frequency, np.real(tail), at)
    x_gain = loop_gain.interpolate_log(frequency, np.real(drain), at)
    try:
        operating = loop_gain.input_capacitance(printed, tail_gain, x_gain)
    except loop_gain.StudyError as error:
        raise RunError(str(error)) from error
    cin = {"admittance_ff": loop_gain.interpolate_log(frequency, capacitance, at) * 1e15,
           "operating_ff": operating * 1e15, "tail_gain": tail_gain, "x_gain": x_gain}
    return figures, cin


def wiring_of(netlist, net="INN"):
    """Extracted C of a net; None for a netlist without any C, a schematic."""
    try:
        if not wiring.read_extraction(netlist).capacitors:
            return None
        return wiring.wiring(netlist, (net,))[0]
    except wiring.WiringError as error:
        raise RunError(str(error)) from error


def loop_text(point, fingers, analysis, inn):
    figures, cin = analysis
    lines = [f"at {point.name} ({point.process}, {point.temp:g} C, {point.vdd:g} V, "
             f"{point.passives})",
             f"{'config':9s} {'PM probe':>9s} {'PM broken':>9s} {'error':>7s} {'UGF probe':>9s} "
             f"{'UGF broken':>10s} {'error':>7s}"]
    for config in loop_gain.CONFIGS:
        probe, broken = figures[(config, "probe")], figures[(config, "broken")]
        lines.append(f"{config:9s} {probe['pm_deg']:9.2f} {broken['pm_deg']:9.2f} "
                     f"{broken['pm_deg'] - probe['pm_deg']:+7.2f} {probe['ugf_mhz']:9.2f} "
                     f"{broken['ugf_mhz']:10.2f} {broken['ugf_mhz'] - probe['ugf_mhz']:+7.2f}")
    apart = cin["operating_ff"] / cin["admittance_ff"] - 1
    verdict = ("within" if abs(apart) <= loop_gain.CIN_TOLERANCE else "outside")
    lines.append(f"Cin at the probe's UGF: {cin['admittance_ff']:.1f} fF from the admittance, "
                 f"{cin['operating_ff']:.1f} fF from M1's operating point over "
                 f"{len(fingers)} instances ({apart:+.1%}, {verdict} the study's "
                 f"{loop_gain.CIN_TOLERANCE:.0%}); gains {cin['tail_gain']:.3f} to the tail, "
                 f"{cin['x_gain']:.3f} to X")
    lines.append("no C on INN in the netlist" if inn is None else
                 f"extracted C on INN: {inn.ground_ff:.1f} fF to ground, {inn.total_ff:.1f} fF "
                 "in all")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.studies.extracted")
    commands = parser.add_subparsers(dest="command", required=True)

    grid = commands.add_parser("grid", help="least figures and misses of a run.sh grid table")
    grid.add_argument("table", help="results.txt of run.sh grid")
    grid.add_argument("--limits", default=LIMITS, help="limits file of the bounds")

    for name, what in (("rz", "Rz gm6 at the locked corners and crossings"),
                       ("loop", "probe against the broken loop at tt")):
        command = commands.add_parser(name, help=what)
        command.add_argument("design", nargs="?", default=DESIGN, help="design file")
        command.add_argument("--netlist", default=NETLIST, help="the amplifier's netlist")
        command.add_argument("--record", default=RECORD, help="sizing record (VCM, sizes)")
        command.add_argument("--runs", default=str(RUNS / name), help="folder of the ngspice runs")
        command.add_argument("--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if options.command == "grid":
            print(grid_text(options.table, options.limits))
            return 0
        jobs = options.jobs or workers()
        if jobs < 1:
            parser.error("--jobs must be at least 1")
        if options.command == "rz":
            print(rz_text(*rz_runs(options.design, options.record, options.netlist,
                                   options.runs, jobs)))
        else:
            print(loop_text(*loop_runs(options.design, options.record, options.netlist,
                                       options.runs, jobs)))
    except (RunError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    print(f"extracted: {options.command} on {options.netlist} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
