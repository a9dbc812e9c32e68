# ----------------------------------------------------------------------
# test_amplifier.py    amplifier model against ngspice runs
# ----------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from launchsize import amplifier, tables
from launchsize.amplifier import AmplifierError
from launchsize.devices import finger_junctions
from launchsize.rawfile import read_raw
from launchsize.schematic import load_sizes, render
from launchsize.tables import TableCorner, TableError

ROOT = Path(__file__).resolve().parent.parent
PROTOTYPE = "tests/cases/third_prototype.json"
TABLES = ROOT / "build/tables"
BENCH = ROOT / "doc/crossings/run.sh"
KIT = "sky130"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NGSPICE_TIMEOUT = 300

# Points of the amplifier: table corner and supply, nominal passives
CORNERS = {
    "tt": (TableCorner("tt", "tt", 27.0), 1.2),
    "tt_cold": (TableCorner("tt_cold", "tt", -40.0), 1.14),
    "ss_room": (TableCorner("ss_room", "ss", 27.0), 1.2),
}
LOOP_CORNERS = ("tt", "tt_cold")
RZ_CORNER = "ss_room"
STEP = 0.001

# Off-grid biases: L between grid lengths, VGS between the 10 mV steps,
# VSB between grid values, VDS below the first step or between two
BIASES = {
    "triode": {"l": 0.55, "vgs": 0.705, "vds": 0.02, "vsb": 0.1},
    "saturation": {"l": 0.55, "vgs": 0.655, "vds": 0.525, "vsb": 0.1},
}
WIDTH = 20.0

# Capacitance matrix order, and the two-terminal parts ngspice keeps apart
TERMINALS = ("d", "g", "s", "b")
INTRINSIC = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs")
TWO_TERMINAL = {"cgdo": (0, 1), "cgso": (1, 2), "cgbo": (1, 3), "capbd": (0, 3), "capbs": (2, 3)}

# Entries that ngspice reports: rows drain, gate and body against columns
# drain, gate and source. The body column and the source row follow from
# charge conservation.
REPORTED = [(row, column) for row in (0, 1, 3) for column in (0, 1, 2)]


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------
def design():
    return json.loads((ROOT / PROTOTYPE).read_text())


def sizes():
    record = design()
    devices = {name: amplifier.Transistor(name, entry["w"], entry["l"], entry["fingers"])
               for name, entry in record["devices"].items()}
    return amplifier.Sizes(devices, record["cc"]["w"])


def inputs():
    record = design()["inputs"]
    return record["vcm_v"], record["ibias_ua"] * 1e-6, record["cl_pf"] * 1e-12


def corner_tables(corner):
    return {polarity: tables.load_table(TABLES, device, corner, KIT)
            for polarity, device in amplifier.TABLE_DEVICE.items()}


def model(name):
    corner, vdd = CORNERS[name]
    condition = amplifier.Condition(name, corner.process, corner.temp, vdd, "nom")
    vcm, ibias, _ = inputs()
    return amplifier.operating_point(sizes(), corner_tables(corner), condition, vcm, ibias)


def supply_current(op):
    _, ibias, _ = inputs()
    return ibias + op.devices["M5"].id + op.devices["M7"].id + op.chain_current


def within(value, reference, tolerance):
    return abs(value / reference - 1.0) <= tolerance


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------
def ngspice(folder, deck):
    """Run one deck in its own folder with one thread; the plots of op.raw."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (tables.pdk_root() / tables.SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, f"ngspice failed, see {log}"
    text = log.read_text().lower()
    for fault in ("no convergence", "aborted", "error"):
        assert fault not in text, f"ngspice reports {fault!r}, see {log}"
    return read_raw(folder / "op.raw")[0]


def header(corner):
    return [f'.lib "{tables.library(KIT)}" {corner.process}', f".temp {corner.temp:g}"]


def control(saves):
    return [".control", "set filetype=binary", "save all " + " ".join(saves),
            "op", "write op.raw", "quit", ".endc", ".end"]


def parameter(device, model_name, name):
    return f"@m.xamp.x{device.lower()}.m{model_name}[{name}]"


def follower_deck(name):
    """The loop bench's follower, for its operating point only."""
    corner, vdd = CORNERS[name]
    vcm, ibias, cl = inputs()
    saves = [parameter("M1", NFET, "gm"), parameter("M6", PFET, "gm")]
    lines = [f"* follower at {name}"] + header(corner) + [
        '.include "amplifier.spice"',
        f"vdd    vdd  0     {vdd:g}",
        f"vcm    inp  0     {vcm:g}",
        f"iref   vdd  ibias {ibias:g}",
        "xamp   vdd 0 inp inn out ibias miller_opamp",
        f"cl     out  0     {cl:g}",
        "vprobe inn  out   0",
    ]
    return "\n".join(lines + control(saves)) + "\n"


def instances(netlist):
    """Instance lines of the netlist with their continuations, by name."""
    found = {}
    name = None
    for line in netlist.splitlines():
        if line.startswith("+") and name:
            found[name] += line[1:].split()
        elif line.startswith("X"):
            words = line.split()
            name = words[0]
            found[name] = words[1:]
        else:
            name = None
    return found


def pair_deck(netlist, voltages):
    """M8 and M13 at the follower's VA, VC and VDD, with VZ one step each side."""
    corner, _ = CORNERS[RZ_CORNER]
    devices = instances(netlist)
    lines = [f"* nulling pair at {RZ_CORNER}"] + header(corner) + [
        f"va  va  0 {voltages['va']:.9g}",
        f"vc  vc  0 {voltages['vc']:.9g}",
        f"vdd vdd 0 {voltages['vdd']:.9g}",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        zero = f"z{side}"
        lines.append(f"v{zero} {zero} 0 {voltages['vz'] + sign * STEP:.9g}")
        nets = {"M8": ("va", "vc", zero, zero), "M13": ("va", "vdd", zero, "0")}
        for device, terminals in nets.items():
            words = devices[f"X{device}"]
            lines.append(f"x{device.lower()}{side} " + " ".join(terminals + tuple(words[4:])))
    return "\n".join(lines + control([])) + "\n"


def device_deck(corner):
    """Each device alone at each bias, width other than the table's, with its
    junctions as drawn."""
    area, perimeter = finger_junctions(WIDTH)
    lines = [f"* direct biases at {corner.name}"] + header(corner)
    saves = []
    for index, (device, region) in enumerate(device_points()):
        kind = tables.DEVICES[device]
        bias = BIASES[region]
        sign = kind.sign
        lines += [
            f"vg{index} g{index} 0 {sign * bias['vgs']:g}",
            f"vd{index} d{index} 0 {sign * bias['vds']:g}",
            f"vb{index} b{index} 0 {-sign * bias['vsb']:g}",
            f"x{index} d{index} g{index} 0 b{index} {kind.model} w={WIDTH:g} l={bias['l']:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
        saves += [f"@m.x{index}.m{kind.model}[{name}]"
                  for name in ("id",) + INTRINSIC + tuple(TWO_TERMINAL)]
    return "\n".join(lines + control(saves)) + "\n"


def device_points():
    return [(device, region) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt") for region in BIASES]


def bench(folder, name, netlist_path):
    """One row of the loop bench, by the names of its figures."""
    corner, vdd = CORNERS[name]
    text = BENCH.read_text()
    names = re.search(r"^figures=\((.*?)\)", text, re.M | re.S).group(1).split()
    vcm, _, _ = inputs()
    environment = dict(os.environ, NETLIST=str(netlist_path), RUN_ROOT=str(folder),
                       PDK_ROOT=str(tables.pdk_root()), OMP_NUM_THREADS="1", VCM=f"{vcm:g}")
    result = subprocess.run(["bash", str(BENCH), corner.process, f"{corner.temp:g}", f"{vdd:g}", "nom"],
                            capture_output=True, text=True, env=environment, timeout=NGSPICE_TIMEOUT)
    assert result.returncode == 0, f"loop bench failed at {name}: {result.stderr}"
    words = result.stdout.split()
    assert len(words) == 4 + len(names), f"loop bench row at {name}: {result.stdout!r}"
    return dict(zip(names, map(float, words[4:])))


def operating_point_run(folder, netlist_path, name):
    folder.mkdir(parents=True)
    shutil.copy(netlist_path, folder / "amplifier.spice")
    return ngspice(folder, follower_deck(name))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Every ngspice run of this file, at most two at once."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    top = tmp_path_factory.mktemp("amplifier")
    netlist = render(load_sizes(ROOT / PROTOTYPE), PROTOTYPE)
    netlist_path = top / "miller_opamp.spice"
    netlist_path.write_text(netlist)

    def pair():
        op = operating_point_run(top / f"op_{RZ_CORNER}", netlist_path, RZ_CORNER)
        voltages = {node: float(op[f"v(xamp.{node})"][0].real) for node in ("va", "vc", "vz")}
        voltages["vdd"] = float(op["v(vdd)"][0].real)
        steps = ngspice(top / "pair", pair_deck(netlist, voltages))
        # Current into the positive end of each VZ source
        difference = float(steps["i(vzn)"][0].real - steps["i(vzp)"][0].real)
        return voltages, 2 * STEP / difference

    def loop(name):
        return name, bench(top / "loop", name, netlist_path)

    def direct():
        corner, _ = CORNERS["tt"]
        return ngspice(top / "direct", device_deck(corner))

    with ThreadPoolExecutor(max_workers=min(2, tables.workers())) as pool:
        follower = pool.submit(operating_point_run, top / "op_tt", netlist_path, "tt")
        loops = [pool.submit(loop, name) for name in LOOP_CORNERS]
        rz = pool.submit(pair)
        device = pool.submit(direct)
        return {"op": {"tt": follower.result()}, "loop": dict(future.result() for future in loops),
                "rz": rz.result(), "direct": device.result()}


# ----------------------------------------------------------------------
# Nulling pair
# ----------------------------------------------------------------------
def test_rz_of_the_nulling_pair_against_a_drain_step(simulated):
    op = model(RZ_CORNER)
    voltages, simulated_rz = simulated["rz"]
    modelled = 1.0 / (op.g8 + op.g13)
    assert simulated_rz > 0, f"drain step gives Rz {simulated_rz:.4g} ohm"
    assert within(modelled, simulated_rz, 0.10), (
        f"Rz {modelled:.1f} ohm (g8 {op.g8:.4g} S, g13 {op.g13:.4g} S, VA {op.nodes['VA']:.4f}, "
        f"VC {op.nodes['VC']:.4f}) against {simulated_rz:.1f} ohm (VA {voltages['va']:.4f}, "
        f"VC {voltages['vc']:.4f})")


def test_rz_check_catches_a_factor_of_two(simulated):
    op = model(RZ_CORNER)
    _, simulated_rz = simulated["rz"]
    modelled = 1.0 / (op.g8 + op.g13)
    for wrong in (2 * modelled, modelled / 2):
        assert not within(wrong, simulated_rz, 0.10), f"Rz {wrong:.1f} passes against {simulated_rz:.1f}"
    # Either device alone
    for wrong in (1.0 / op.g8, 1.0 / op.g13):
        assert not within(wrong, simulated_rz, 0.10), f"Rz {wrong:.1f} passes against {simulated_rz:.1f}"


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
def test_operating_point_against_ngspice(simulated):
    op = model("tt")
    result = simulated["op"]["tt"]
    misses = []
    for node in ("VA", "VB", "VC", "TAIL", "X"):
        value = float(result[f"v(xamp.{node.lower()})"][0].real)
        if abs(op.nodes[node] - value) > 0.010:
            misses.append(f"{node} {op.nodes[node]:.4f} V against {value:.4f} V")
    supply = -float(result["i(vdd)"][0].real)
    if not within(supply_current(op), supply, 0.03):
        misses.append(f"IDD {supply_current(op) * 1e6:.2f} uA against {supply * 1e6:.2f} uA")
    for device, model_name in (("M1", NFET), ("M6", PFET)):
        value = float(result[parameter(device, model_name, "gm")][0].real)
        if not within(op.devices[device].gm, value, 0.05):
            misses.append(f"gm {device} {op.devices[device].gm * 1e6:.2f} uS against {value * 1e6:.2f} uS")
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------
# Follower loop
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", LOOP_CORNERS)
def test_loop_figures_against_the_bench(simulated, name):
    op = model(name)
    _, _, cl = inputs()
    loop = amplifier.loop_gain(op, amplifier.mim_capacitance(sizes().cc_side, "nom"), cl)
    row = simulated["loop"][name]
    figures = (f"gain {loop.gain_db:.2f} against {row['gain_db']:.2f} dB, "
               f"UGF {loop.ugf / 1e6:.2f} against {row['ugf_mhz']:.2f} MHz, "
               f"PM {loop.pm:.2f} against {row['pm_deg']:.2f} deg")
    assert abs(loop.pm - row["pm_deg"]) <= 2.0, figures
    assert within(loop.ugf, row["ugf_mhz"] * 1e6, 0.05), figures
    assert abs(loop.gain_db - row["gain_db"]) <= 0.5, figures


# ----------------------------------------------------------------------
# Look-up by bias
# ----------------------------------------------------------------------
def look(device, region):
    corner, _ = CORNERS["tt"]
    table = tables.load_table(TABLES, device, corner, KIT)
    bias = BIASES[region]
    return table.at_vgs(bias["l"], bias["vgs"], bias["vds"], bias["vsb"])


def direct_vector(result, device, region, name):
    index = device_points().index((device, region))
    vector = f"@m.x{index}.m{tables.DEVICES[device].model}[{name}]"
    return float(result[f"i({vector})" if name == "id" else vector][0].real)


@pytest.mark.parametrize("device,region", device_points())
def test_current_at_a_bias_against_ngspice(simulated, device, region):
    point = look(device, region)
    value = abs(direct_vector(simulated["direct"], device, region, "id"))
    assert within(point.id * WIDTH, value, 0.03), (
        f"ID {point.id * WIDTH * 1e6:.4g} uA against {value * 1e6:.4g} uA")


def simulated_capacitances(result, device, region):
    """dQX/dVY over drain, gate, source and body from ngspice's parts."""
    value = {name: direct_vector(result, device, region, name) for name in INTRINSIC + tuple(TWO_TERMINAL)}
    gate = [value["cgd"], value["cgg"], value["cgs"]]
    drain = [value["cdd"], value["cdg"], value["cds"]]
    body = [value["cbd"], value["cbg"], value["cbs"]]
    rows = [row + [-sum(row)] for row in (drain, gate, body)]
    source = [-(rows[0][column] + rows[1][column] + rows[2][column]) for column in range(4)]
    matrix = np.array([rows[0], rows[1], source, rows[2]])
    for name, (first, second) in TWO_TERMINAL.items():
        matrix[[first, second], [first, second]] += value[name]
        matrix[first, second] -= value[name]
        matrix[second, first] -= value[name]
    return matrix


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_capacitances_in_saturation_against_ngspice(simulated, device):
    modelled = look(device, "saturation").capacitances() * WIDTH
    value = simulated_capacitances(simulated["direct"], device, "saturation")
    misses = [f"C{TERMINALS[row]}{TERMINALS[column]} {modelled[row, column] * 1e15:.3f} fF "
              f"against {value[row, column] * 1e15:.3f} fF"
              for row, column in REPORTED
              if not within(modelled[row, column], value[row, column], 0.05)]
    assert not misses, "; ".join(misses)
    # Charge conservation
    sums = np.concatenate([modelled.sum(axis=0), modelled.sum(axis=1)])
    assert np.abs(sums).max() < 1e-6 * modelled[1, 1], f"row and column sums {sums * 1e15} fF"


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def tt_tables(root):
    corner, _ = CORNERS["tt"]
    return {polarity: tables.load_table(root / "build/tables", device, corner, KIT)
            for polarity, device in amplifier.TABLE_DEVICE.items()}


@pytest.mark.parametrize("swap", [{"n": "p", "p": "n"}, {"n": "n", "p": "n"}, {"n": "p", "p": "p"}])
def test_a_table_of_the_wrong_polarity_is_refused(root, swap):
    found = tt_tables(root)
    wrong = {polarity: found[source] for polarity, source in swap.items()}
    condition = amplifier.Condition("tt", "tt", 27.0, 1.2, "nom")
    vcm, ibias, _ = inputs()
    with pytest.raises((AmplifierError, TableError), match=r"(?i)polarity|nfet.*pfet|pfet.*nfet"):
        amplifier.operating_point(sizes(), wrong, condition, vcm, ibias)


def test_a_common_mode_below_the_pair_is_refused(root):
    condition = amplifier.Condition("tt", "tt", 27.0, 1.2, "nom")
    _, ibias, _ = inputs()
    with pytest.raises(AmplifierError, match="the input pair and its tail have no operating point"):
        amplifier.operating_point(sizes(), tt_tables(root), condition, 0.3, ibias)


def test_passives_of_the_kit_nokit_are_refused():
    with pytest.raises(AmplifierError, match="nokit"):
        amplifier.mim_capacitance(33.0, "nokit")
