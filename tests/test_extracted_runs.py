# ----------------------------------------------------------------------
# test_extracted_runs.py    fingers, Rz runs, grid summary, run.sh
# ----------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from launchsize import simulate, tables
from launchsize.studies import extracted, loop_gain
from launchsize.studies.extracted import M1, M6, RunError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests/cases"
NETLIST = CASES / "extracted_fingers.spice"
RECORD  = CASES / "extracted_fingers.json"
RUN_SH  = ROOT / "doc/crossings/run.sh"
LIMITS  = ROOT / "signoff/opamp.limits.toml"


def names(found):
    return [(finger.name, swapped) for finger, swapped in found]


def record(tmp_path, **m6):
    data = json.loads(RECORD.read_text())
    data["devices"]["M6"].update(m6)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def netlist(tmp_path, old, new, count=1):
    text = NETLIST.read_text()
    assert text.count(old) == count
    path = tmp_path / "netlist.spice"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------
def test_fingers_of_m6_are_found_by_their_nets_in_either_order():
    found = extracted.device_fingers(NETLIST, M6, RECORD)
    assert names(found) == [("X0", False), ("X1", True), ("X2", False)]
    assert {finger.width for finger, _ in found} == {24.0}


def test_fingers_of_m1_are_found_by_their_nets_in_either_order():
    found = extracted.device_fingers(NETLIST, M1, RECORD)
    assert names(found) == [("X5", False), ("X6", True)]


def test_a_schematic_device_counts_its_nf(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt miller_opamp VDD VSS INP INN OUT IBIAS\n"
                    "XM6 OUT VA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=1.5 nf=3\n"
                    "+ ad=10 as=10 pd=70 ps=70\n.ends\n")
    assert names(extracted.device_fingers(path, M6, RECORD)) == [("XM6", False)]


@pytest.mark.parametrize("change, words", [
    ({"fingers": 4}, "has 3 fingers"),
    ({"fingers": 2}, "has 3 fingers"),
    ({"w": 72.0001}, "72 um wide"),
    ({"w": 71.9999}, "72 um wide"),
    ({"l": 1.5001}, "L 1.5 um"),
])
def test_fingers_that_do_not_add_up_to_the_record_fail(tmp_path, change, words):
    with pytest.raises(RunError, match=words):
        extracted.device_fingers(NETLIST, M6, record(tmp_path, **change))


def test_a_width_within_rounding_of_the_record_passes(tmp_path):
    assert len(extracted.device_fingers(NETLIST, M6, record(tmp_path, w=72.00005))) == 3


@pytest.mark.parametrize("old, new, count, words", [
    ("w=24 l=1.5\nX3", "w=2x4 l=1.5\nX3", 1, "not a number"),
    ("X2 OUT va VDD VDD", "X2 OUT va VDD", 1, "has 3 nodes"),
    ("ps=48.58 w=24 l=1.5\nX3", "ps=48.58 w=24\nX3", 1, "has no l"),
    (".ends miller_opamp", "", 1, "no complete subcircuit"),
    (".subckt miller_opamp", ".subckt other", 1, "no complete subcircuit"),
    ("\n+ as=6.96", "\n+ nf=1.5 as=6.96", 1, "not a whole number"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, count, words):
    with pytest.raises(RunError, match=words):
        extracted.device_fingers(netlist(tmp_path, old, new, count), M6, RECORD)


def test_a_missing_netlist_or_record_fails(tmp_path):
    with pytest.raises(RunError, match="No such file"):
        extracted.device_fingers(tmp_path / "none.spice", M6, RECORD)
    with pytest.raises(RunError, match="No such file"):
        extracted.device_fingers(NETLIST, M6, tmp_path / "none.json")
    path = tmp_path / "record.json"
    path.write_text('{"devices": {"M1": {"w": 20, "l": 1.5, "fingers": 2}}}')
    with pytest.raises(RunError, match="no width, length and fingers of M6"):
        extracted.device_fingers(NETLIST, M6, path)


def test_a_device_with_no_finger_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt miller_opamp VDD VSS INP INN OUT IBIAS\n"
                    "X0 x INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5\n.ends\n")
    with pytest.raises(RunError, match="no finger of M6"):
        extracted.device_fingers(path, M6, RECORD)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def test_the_overlaps_of_a_swapped_finger_are_exchanged():
    lines = extracted.operating_lines(extracted.device_fingers(NETLIST, M1, RECORD))
    assert "let cgso1 = cgso1 + @m.xdut.x5.msky130_fd_pr__nfet_01v8_lvt[cgso]" in lines
    assert "let cgso1 = cgso1 + @m.xdut.x6.msky130_fd_pr__nfet_01v8_lvt[cgdo]" in lines
    assert "let cgdo1 = cgdo1 + @m.xdut.x6.msky130_fd_pr__nfet_01v8_lvt[cgso]" in lines
    # the intrinsic ones follow the physical source and drain
    assert "let cgs1 = cgs1 + @m.xdut.x6.msky130_fd_pr__nfet_01v8_lvt[cgs]" in lines
    for name in loop_gain.CAPACITANCES:
        assert f'echo "RESULT {name}1 = $&{name}1"' in lines


def test_the_study_deck_takes_the_lines_of_m1_over_its_fingers():
    values = {"vcm_v": 0.83, "ibias_ua": 10.0, "cl_pf": 2.0}
    decks = extracted.loop_decks(values, extracted.device_fingers(NETLIST, M1, RECORD),
                                 ROOT / "cells/miller_opamp.spice")
    assert sorted(decks) == [("follower", "broken"), ("follower", "probe"),
                             ("gain4", "broken"), ("gain4", "probe")]
    follower = decks[("follower", "broken")]
    assert "xdut.xm1" not in follower
    assert follower.count("@m.xdut.x5.") == len(loop_gain.CAPACITANCES)
    assert "write broken.raw" in follower


def test_the_rz_deck_sums_gm_over_every_finger_of_m6():
    values = {"vcm_v": 0.83, "ibias_ua": 10.0, "cl_pf": 2.0}
    deck = extracted.rz_deck(extracted.device_fingers(NETLIST, M6, RECORD), values)
    for name in ("x0", "x1", "x2"):
        assert f"let gm6 = gm6 + @m.xamp.{name}.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck
    assert deck.count("[gm]") == 3
    assert re.search(r"^INULL +0 +xamp\.vz +DC 0 AC 0$", deck, re.M)
    assert deck.index("alter @inull[acmag] = 1") > deck.index('echo "RESULT pm_deg')


RZ_LOG = """\
RESULT gain_db = 67.9608
RESULT ugf_mhz = 23.2597
RESULT pm_deg = 66.5208
RESULT gm6_ms = 1.9213
RESULT rz_kohm = 2.26611
RESULT rz_imag_kohm = -2.09394e-07
RESULT rz_gm6 = 4.35386
"""


def test_rz_results_give_every_figure():
    figures = extracted.rz_results(RZ_LOG)
    assert set(figures) == set(extracted.RZ_FIGURES)
    assert figures["rz_gm6"] == 4.35386


@pytest.mark.parametrize("old, new, words", [
    ("RESULT rz_gm6 = 4.35386\n", "", "missing rz_gm6"),
    ("RESULT rz_kohm = 2.26611", "RESULT rz_kohm = 2.2x", "not a number"),
    ("RESULT rz_kohm = 2.26611", "RESULT rz_kohm = -2.26611", "Rz of"),
    ("RESULT gm6_ms = 1.9213", "RESULT gm6_ms = 0", "gm6 of"),
    ("RESULT rz_imag_kohm = -2.09394e-07", "RESULT rz_imag_kohm = 0.0227", "not a resistance"),
    ("RESULT rz_imag_kohm = -2.09394e-07", "RESULT rz_imag_kohm = -0.0227", "not a resistance"),
])
def test_a_garbled_rz_log_fails(old, new, words):
    with pytest.raises(RunError, match=words):
        extracted.rz_results(RZ_LOG.replace(old, new))


def test_a_phase_just_inside_the_bound_passes():
    assert extracted.rz_results(RZ_LOG.replace("-2.09394e-07", "0.0226"))["rz_kohm"] == 2.26611


# ----------------------------------------------------------------------
# Grid summary
# ----------------------------------------------------------------------
HEADER = "corner passives temp vdd gain_db ugf_mhz pm_deg crossings idd_ua rz_gm6\n"


def grid(tmp_path, *rows):
    path = tmp_path / "results.txt"
    path.write_text("# a run\n" + HEADER + "".join(row + "\n" for row in rows))
    return path


def summary(path):
    return extracted.grid_summary(extracted.read_grid(path), extracted.grid_bounds(LIMITS))


def test_the_bounds_are_the_rows_of_the_limits_file():
    assert extracted.grid_bounds(LIMITS) == {"gain_db": ("min", 60.0), "ugf_mhz": ("min", 20.0),
                                             "pm_deg": ("min", 60.0), "idd_ua": ("max", 250.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_and_greatest_are_found_in_either_order(tmp_path, order):
    rows = ["tt nom 27 1.2 68 25 66 1 241 na", "ff low -40 1.2 69 31 62 1 243 4.1",
            "ss nom 125 1.14 61 21 70 1 240 na"]
    extremes, misses, crossings = summary(grid(tmp_path, *rows[::order]))
    assert (extremes["gain_db"]["corner"], extremes["ugf_mhz"]["corner"]) == ("ss", "ss")
    assert (extremes["pm_deg"]["corner"], extremes["idd_ua"]["corner"]) == ("ff", "ff")
    assert misses == [] and crossings == []


@pytest.mark.parametrize("row, missed", [
    ("tt nom 27 1.2 59.999 25 66 1 241 na", ["gain_db"]),
    ("tt nom 27 1.2 68 19.999 66 1 241 na", ["ugf_mhz"]),
    ("tt nom 27 1.2 68 25 59.999 1 241 na", ["pm_deg"]),
    ("tt nom 27 1.2 68 25 66 1 250.001 na", ["idd_ua"]),
    ("tt nom 27 1.2 60 20 60 1 250 na", []),
])
def test_a_point_just_past_a_bound_misses(tmp_path, row, missed):
    _, misses, _ = summary(grid(tmp_path, row))
    assert [found for _, found in misses] == ([missed] if missed else [])


def test_more_than_one_crossing_is_listed(tmp_path):
    _, _, crossings = summary(grid(tmp_path, "tt nom 27 1.2 68 25 66 3 241 na"))
    assert [row["crossings"] for row in crossings] == [3]


@pytest.mark.parametrize("rows, words", [
    (["tt nom 27 1.2 68 25 na 1 241 na"], "pm_deg = 'na' is not a number"),
    (["tt nom 27 1.2 68 25 nan 1 241 na"], "pm_deg = nan"),
    (["tt nom 27 1.2 68 25 66 1 241"], "9 columns"),
    ([], "no points"),
])
def test_a_garbled_grid_fails(tmp_path, rows, words):
    with pytest.raises(RunError, match=words):
        extracted.read_grid(grid(tmp_path, *rows))


def test_a_grid_without_its_columns_or_file_fails(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text(HEADER.replace(" idd_ua", "") + "tt nom 27 1.2 68 25 66 1 na\n")
    with pytest.raises(RunError, match="the header lacks idd_ua"):
        extracted.read_grid(path)
    with pytest.raises(RunError, match="No such file"):
        extracted.read_grid(tmp_path / "none.txt")


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------
ORIENTATION = """\
one finger written each way round
VDD vdd 0 1.2
VG  g   0 0.6
VO  out 0 0.83
XA out g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5
XB vdd g out vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5
.control
op
{lines}.endc
.end
"""


def test_ngspice_gives_a_swapped_finger_the_same_gm_and_exchanges_its_overlaps(tmp_path):
    # the sums over fingers rest on this
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    names = ("gm", "gds", "cgs", "cgd", "cgso", "cgdo")
    lines = "".join(f'echo "{finger}_{name} = $&@m.x{finger}.msky130_fd_pr__pfet_01v8_lvt[{name}]"\n'
                    for finger in "ab" for name in names)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    point = simulate.condition("tt", "tt", 27, 1.2)
    figures = simulate.run_deck(ORIENTATION.format(lines=lines), empty, point, tmp_path / "run")
    for name in ("gm", "gds", "cgs", "cgd"):
        assert figures[f"a_{name}"] == pytest.approx(figures[f"b_{name}"], rel=1e-6)
    assert figures["a_gm"] > 0
    # PMOS in saturation: the source side carries most of the gate charge
    assert abs(figures["a_cgs"]) > 10 * abs(figures["a_cgd"])
    assert figures["a_cgso"] == pytest.approx(figures["b_cgdo"], rel=1e-6)


def run_sh(tmp_path, amplifier, *arguments, **environment):
    environment = dict(os.environ, NETLIST=str(amplifier), RUN_ROOT=str(tmp_path / "runs"),
                       PDK_ROOT=str(tables.pdk_root()), VCM="0.83", **environment)
    return subprocess.run(["bash", str(RUN_SH), *arguments], capture_output=True, text=True,
                          env=environment, timeout=300)


def figure_names():
    text = RUN_SH.read_text()
    return re.search(r"^figures=\((.*?)\)", text, re.M | re.S).group(1).split()


def test_run_sh_prints_na_for_what_an_unnamed_amplifier_cannot_give(tmp_path):
    schematic = ROOT / "cells/miller_opamp.spice"
    text = schematic.read_text()
    # instance names gone and VB renamed, as an extraction might leave them
    renamed, count = re.subn(r"^X(M\d+|RP|CC) ", lambda match: f"X{match.start()} ", text,
                             flags=re.M)
    assert count >= 13
    renamed = re.sub(r"\bVB\b", "VBIAS", renamed)
    amplifier = tmp_path / "unnamed.spice"
    amplifier.write_text(renamed)

    rows = {}
    for name, path in (("named", schematic), ("unnamed", amplifier)):
        result = run_sh(tmp_path / name, path, "tt", "27", "1.2", "nom")
        assert result.returncode == 0, result.stderr
        rows[name] = dict(zip(figure_names(), result.stdout.split()[4:]))
    unavailable = {figure for figure, value in rows["unnamed"].items() if value == "na"}
    assert unavailable == {"vb_v", "vth8_v", "rz_kohm", "rz_gm6", "margin9_mv", "id10_ua"}
    assert "not available" in result.stderr and "vb_v" in result.stderr
    assert not any(value == "na" for value in rows["named"].values())
    for figure in ("gain_db", "ugf_mhz", "pm_deg", "idd_ua", "va_v", "vsg8_v"):
        assert float(rows["unnamed"][figure]) == pytest.approx(float(rows["named"][figure]),
                                                               rel=1e-4)


@pytest.mark.parametrize("jobs", ["0", "three", "-1"])
def test_run_sh_grid_refuses_a_garbled_count(tmp_path, jobs):
    result = run_sh(tmp_path, ROOT / "cells/miller_opamp.spice", "grid", JOBS=jobs)
    assert result.returncode == 2
    assert f"JOBS '{jobs}' is not a count" in result.stderr
    assert not (tmp_path / "runs").exists()
