# ----------------------------------------------------------------------
# test_benches.py    benches against second methods at tt, schematic
# ----------------------------------------------------------------------
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from launchsize import benches, simulate
from launchsize.tables import TableCorner, load_table

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/miller_opamp.spice"
BENCHES = ROOT / "benches"
TABLES = ROOT / "build/tables"
TT = simulate.condition("tt", "tt", 27, 1.2)
BOLTZMANN = 1.380649e-23
CL = 2e-12
NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"

# The decks below run at the VCM of the committed loop bench (@VCM@), which
# holds the design's
def at_bench_vcm(deck):
    from launchsize import plots
    return deck.replace("@VCM@", f"{plots.bench_vcm(BENCHES / 'loop.sp'):g}")


# Broken loop: LFB closes the follower at DC only and CIN drives INN in AC
BROKEN_LOOP = """broken loop of miller_opamp in the unity follower
.param vcm = @VCM@
.param iref = 10u
.param cload = 2p
VDD    vdd    0      {vdd}
IREF   vdd    ibias  {iref}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp inn out ibias miller_opamp
CL     out    0      {cload}
LFB    out    inn    1e9
CIN    inn    drive  1
VAC    drive  0      DC 0 AC 1
.control
set noaskquit
ac dec 100 1 10g
let t    = -v(out)/v(inn)
let tmag = mag(t)
let tph  = 180 + cph(t)*180/pi
meas ac ugf_hz when tmag=1 fall=1
meas ac pm_deg find tph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
"""

# Operating point of the follower, for the hand calculations
OPERATING_POINT = """operating point of miller_opamp in the unity follower
.param vcm = @VCM@
.param iref = 10u
VDD    vdd    0      {vdd}
IREF   vdd    ibias  {iref}
VINP   inp    0      {vcm}
XDUT   vdd 0 inp out out ibias miller_opamp
.control
set noaskquit
op
""" + "".join(
    f"let {name}_{quantity} = abs(@m.xdut.x{name}.{model}[{quantity}])\n"
    f'echo "{name}_{quantity} = ${"&"}{name}_{quantity}"\n'
    for name, model in (("m1", NFET), ("m3", PFET), ("m5", NFET), ("m7", NFET))
    for quantity in ("id", "gm", "vds", "vbs")) + """.endc
.end
"""


def within(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def halved_sink(text):
    """The netlist with M7 at half its fingers: the two slew edges then differ."""
    line = re.compile(r"^(XM7 .*?)W=(\S+) L=(\S+) nf=(\d+)", re.M)
    found = line.search(text)
    assert found, "no XM7 in the netlist"
    width, length, fingers = float(found.group(2)), found.group(3), int(found.group(4))
    half = fingers // 2
    return line.sub(lambda m: f"{m.group(1)}W={width * half / fingers:g} L={length} nf={half}",
                    text, count=1)


def mim_capacitance(netlist):
    from launchsize import amplifier
    plates = re.findall(r"^XCC\d* .*W=(\S+) L=(\S+)", netlist.read_text(), re.M)
    assert plates, "no Cc in the netlist"
    return sum(amplifier.plate_capacitance(float(width), float(length), "nom")
               for width, length in plates)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("benches")
    slow_sink = top / "halved_sink.spice"
    slow_sink.write_text(halved_sink(NETLIST.read_text()))
    jobs = {
        "loop": (BENCHES / "loop.sp", NETLIST),
        "broken": (at_bench_vcm(BROKEN_LOOP), NETLIST),
        "noise": (BENCHES / "noise.sp", NETLIST),
        "slew": (BENCHES / "slew.sp", NETLIST),
        "op": (at_bench_vcm(OPERATING_POINT), NETLIST),
        "slew_halved": (BENCHES / "slew.sp", slow_sink),
        "op_halved": (at_bench_vcm(OPERATING_POINT), slow_sink),
    }
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(simulate.run_deck, deck, netlist, TT, top / name)
                   for name, (deck, netlist) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------
# Committed benches equal the templates' output
# ----------------------------------------------------------------------
def test_committed_benches_are_current(tmp_path):
    record = ROOT / "build/design/miller_opamp.json"
    written = benches.write(ROOT / "designs/opamp.toml", tmp_path, record=record)
    assert [path.name for path in written] == [f"{name}.sp" for name in benches.BENCHES]
    for path in written:
        committed = (BENCHES / path.name).read_text()
        built = path.read_text().replace(str(ROOT / "designs/opamp.toml"), "designs/opamp.toml")
        assert committed == built.replace(str(record), "build/design/miller_opamp.json"), path.name


def test_every_loop_deck_measures_with_the_loop_bench_lines():
    # The loop bench, the pictures and the nulling study take one probe block
    from launchsize import plots
    from launchsize.studies import nulling
    block = benches.double_injection()
    assert block.startswith("ac dec 100 1 10g\n") and "meas ac pm_deg" in block
    assert block in (BENCHES / "loop.sp").read_text()
    assert block in plots.LOOP_DECK
    values = {"vcm_v": 0.85, "ibias_ua": 10.0, "cl_pf": 2.0}
    assert block in nulling.bench(ROOT / "cells/miller_opamp.spice", values)


def test_benches_refuse_a_garbled_design(tmp_path):
    design = tmp_path / "opamp.toml"
    record = ROOT / "build/design/miller_opamp.json"
    design.write_text("[inputs]\ncl_pf = 'high'\nibias_ua = 10\n")
    with pytest.raises(benches.BenchError, match="cl_pf"):
        benches.write(design, tmp_path / "out", record=record)
    design.write_text("[inputs]\ncl_pf = 2\n")
    with pytest.raises(benches.BenchError, match="ibias_ua"):
        benches.write(design, tmp_path / "out", record=record)
    with pytest.raises(benches.BenchError):
        benches.write(tmp_path / "missing.toml", tmp_path / "out")


# ----------------------------------------------------------------------
# Loop: double injection against the broken loop
# ----------------------------------------------------------------------
def test_loop_against_broken_loop(runs):
    loop, broken = runs["loop"], runs["broken"]
    assert abs(loop["pm_deg"] - broken["pm_deg"]) <= 2.0, (loop, broken)
    assert within(loop["ugf_mhz"], broken["ugf_mhz"], 0.05), (loop, broken)


def test_loop_comparison_catches_a_factor_of_two(runs):
    broken = runs["broken"]
    for wrong in (2 * runs["loop"]["ugf_mhz"], runs["loop"]["ugf_mhz"] / 2):
        assert not within(wrong, broken["ugf_mhz"], 0.05)
    # A phase read from the other side of 180 deg
    assert abs((180 - runs["loop"]["pm_deg"]) - broken["pm_deg"]) > 2.0


# ----------------------------------------------------------------------
# Slew: each edge against its current over its capacitance
# ----------------------------------------------------------------------
def edges(op, cc):
    rising = op["m5_id"] / cc
    falling = (op["m7_id"] - op["m5_id"]) / (CL + cc)
    return rising / 1e6, falling / 1e6


def test_slew_edges_against_currents(runs):
    cc = mim_capacitance(NETLIST)
    op, slew = runs["op_halved"], runs["slew_halved"]
    rising = op["m5_id"] / cc / 1e6
    # The falling edge lies between its two limits: VA fixed, so that Cc
    # joins CL on ID7, and VA free, so that ID5 flows through Cc
    slowest = (op["m7_id"] - op["m5_id"]) / CL / 1e6
    fastest = op["m7_id"] / (CL + cc) / 1e6
    assert 0.85 * slowest <= slew["fall_vus"] <= 1.05 * fastest, (slew, slowest, fastest)
    assert slew["slew_vus"] == pytest.approx(slew["fall_vus"])
    # The 10% to 90% reading of the rising edge lies below ID5/Cc
    assert 0.55 * rising <= slew["rise_vus"] <= 1.05 * rising, (slew, rising)


@pytest.mark.xfail(strict=True, reason="listed miss: the falling edge reads 10.7 V/us against "
                   "(ID7 - ID5)/(CL + Cc) = 3.3 V/us with M7 halved; the gate of M6 holds VA")
def test_falling_edge_against_the_formula_of_the_plan(runs):
    _, falling = edges(runs["op_halved"], mim_capacitance(NETLIST))
    assert 0.85 * falling <= runs["slew_halved"]["fall_vus"] <= 1.05 * falling


def test_slew_figure_is_the_lesser_edge(runs):
    slew = runs["slew"]
    assert slew["slew_vus"] == pytest.approx(min(slew["rise_vus"], slew["fall_vus"]))
    rising, falling = edges(runs["op"], mim_capacitance(NETLIST))
    assert 0.55 * min(rising, falling) <= slew["slew_vus"] <= 1.05 * max(rising, falling)


@pytest.mark.xfail(strict=True, reason="listed miss: on the design at VCM 0.83 V with M7 halved the "
                   "rising edge (14.6 V/us) lies inside the falling edge's band (10.5 to 16.5 V/us), "
                   "so a swapped edge is not told apart")
def test_slew_check_catches_a_swapped_edge(runs):
    op, slew = runs["op_halved"], runs["slew_halved"]
    cc = mim_capacitance(NETLIST)
    slowest = (op["m7_id"] - op["m5_id"]) / CL / 1e6
    fastest = op["m7_id"] / (CL + cc) / 1e6
    for wrong in (slew["rise_vus"], 2 * slew["fall_vus"], slew["fall_vus"] / 2):
        assert not 0.85 * slowest <= wrong <= 1.05 * fastest, wrong
    rising = op["m5_id"] / cc / 1e6
    assert not 0.55 * rising <= slew["fall_vus"] <= 1.05 * rising


# ----------------------------------------------------------------------
# Noise: the bench against a hand calculation
# ----------------------------------------------------------------------
def hand_noise(op):
    """Pair and mirror at 100 kHz, thermal factor and flicker from the tables."""
    corner = TableCorner("tt", "tt", 27.0)
    n = load_table(TABLES, "nfet_01v8_lvt", corner, "sky130")
    p = load_table(TABLES, "pfet_01v8_lvt", corner, "sky130")
    sizes = {name: re.search(rf"^X{name} .*W=(\S+) L=(\S+)", NETLIST.read_text(), re.M).groups()
             for name in ("M1", "M3")}
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    total = 0.0
    for name, table, weight in (("m1", n, 1.0), ("m3", p, (op["m3_gm"] / op["m1_gm"]) ** 2)):
        w, l = (float(value) for value in sizes[name.upper()])
        gm, gm_id = op[f"{name}_gm"], op[f"{name}_gm"] / op[f"{name}_id"]
        point = table.lookup(l, gm_id, max(op[f"{name}_vds"], 0.2), op[f"{name}_vbs"])
        gamma = point.thermal_100k * point.gm / four_kt
        total += 2 * weight * (four_kt * gamma / gm + point.flicker_100k / w)
    return math.sqrt(total) * 1e9, gamma


def test_noise_against_hand_calculation(runs):
    hand, gamma = hand_noise(runs["op"])
    assert 0.5 < gamma < 3
    assert within(runs["noise"]["vn_100k_nv"], hand, 0.10), (runs["noise"], hand)


def test_noise_check_catches_a_factor_of_two(runs):
    hand, _ = hand_noise(runs["op"])
    for wrong in (hand * math.sqrt(2), hand / math.sqrt(2)):
        assert not within(runs["noise"]["vn_100k_nv"], wrong, 0.10)
