# ----------------------------------------------------------------------
# test_studies_nulling.py    nulling study's parser, search, tables and Rz
# ----------------------------------------------------------------------
import json
import re
from pathlib import Path

import docutils.core
import pytest

from launchsize import schematic, simulate, verify
from launchsize.studies import nulling
from launchsize.amplifier import Condition
from launchsize.studies.nulling import StudyError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build/design/forms/vdd.json"

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
RESULT gain_db = 66.4545
RESULT ugf_mhz = 34.7161
RESULT pm_deg = 73.3549
RESULT crossings = 1
RESULT rz_kohm = 2.69227
RESULT rz_gm6 = 5.49203
ngspice-45 done
"""

NETLIST = """\
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
XM6 OUT VA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=504 L=1 nf=21
+ ad=76.56 as=76.56 pd=534.38 ps=534.38
XM8 VA VC VZ VZ sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 nf=2
+ ad=3.625 as=7.25 pd=25.58 ps=51.16
XM13 VA VDD VZ VSS sky130_fd_pr__nfet_01v8_lvt W=11 L=0.5 nf=1
XCC VZ OUT sky130_fd_pr__cap_mim_m3_1 W=34 L=34
.ends
"""


# ----------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------
def test_result_lines_give_every_figure():
    figures = nulling.parse_results(LOG)
    assert figures["pm_deg"] == 73.3549
    assert figures["rz_gm6"] == 5.49203
    assert set(figures) == set(nulling.FIGURES)


@pytest.mark.parametrize("old, new, words", [
    ("RESULT pm_deg = 73.3549", "RESULT pm_deg = 73.35x", "not a number"),
    ("RESULT pm_deg = 73.3549", "RESULT pm_deg = nan", "pm_deg = nan"),
    ("RESULT pm_deg = 73.3549", "RESULT pm_deg =", "unparsed line"),
    ("RESULT pm_deg = 73.3549", "RESULT pm_deg 73.3549", "unparsed line"),
    ("RESULT pm_deg = 73.3549\n", "", "missing pm_deg"),
    ("RESULT rz_kohm = 2.69227", "RESULT rz_kohm = 2.69227\nRESULT rz_kohm = 2.7", "twice"),
    ("RESULT rz_kohm = 2.69227", "RESULT rz_kohm = -2.69227", "Rz of"),
])
def test_garbled_or_missing_figure_fails(old, new, words):
    with pytest.raises(StudyError, match=words):
        nulling.parse_results(LOG.replace(old, new))


def test_failed_run_fails_the_study(monkeypatch):
    def run_point(netlist, point, folder, values):
        if point == "ss_cold":
            raise StudyError("ngspice failed in ss_cold")
        return {"pm_deg": 70.0}

    monkeypatch.setattr(nulling, "run_point", run_point)
    work = [("amplifier.spice", name, "folder", {}) for name in ("tt", "ss_cold", "ff_hot")]
    with pytest.raises(StudyError, match="ss_cold"):
        nulling.run_all(work, 2)


def test_copy_holds_the_elements_between_va_and_vz():
    lines = nulling.nulling_copy(NETLIST).splitlines()
    assert "XNULL_M8 null_va null_vc null_vz null_vz sky130_fd_pr__pfet_01v8_lvt W=25 L=0.35 " \
           "nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16" in lines
    assert "XNULL_M13 null_va vdd null_vz 0 sky130_fd_pr__nfet_01v8_lvt W=11 L=0.5 nf=1" in lines
    assert "ENULL_VC null_vc 0 xamp.vc 0 1" in lines
    assert not any("M6" in line or "CC" in line for line in lines)


# ----------------------------------------------------------------------
# Resistor length search
# ----------------------------------------------------------------------
def test_tolerance_just_past_each_side():
    assert nulling.within(1.0099, 1.0)
    assert nulling.within(0.9901, 1.0)
    assert not nulling.within(1.0101, 1.0)
    assert not nulling.within(0.9899, 1.0)


def test_end_just_past_tolerance_is_not_taken():
    length, value, tries = nulling.search_length(lambda length: length, 1.0, 0.9899, 5.0)
    assert len(tries) == 3
    assert length == pytest.approx(1.0)

    length, value, tries = nulling.search_length(lambda length: length, 1.0, 0.9901, 5.0)
    assert (length, len(tries)) == (0.9901, 1)


def test_search_on_a_bent_resistance():
    def measure(length):
        return 0.7 + 0.9 * length ** 1.3

    length, value, tries = nulling.search_length(measure, 2.692, grid=0.005)
    assert abs(value / 2.692 - 1) <= 0.01
    assert value == measure(length)
    assert round(length / 0.005, 6).is_integer()
    assert len(tries) <= 8


def test_search_refuses_a_target_outside_the_bracket_or_out_of_reach():
    with pytest.raises(StudyError, match="does not bracket"):
        nulling.search_length(lambda length: length, 50.0, 0.5, 20.0)
    with pytest.raises(StudyError, match="no length within 1%"):
        nulling.search_length(lambda length: 1.0 if length < 2 else 3.0, 2.0, 0.5, 20.0)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def outcome():
    points = (Condition("tt", "tt", 27.0, 1.2, "nom"), Condition("ss_cold", "ss", -40.0, 1.14, "nom"))
    figures = {("tt", "resistor"): (5.5, 74.6), ("tt", "m8"): (6.14, 70.7),
               ("tt", "vdd"): (5.49, 73.4), ("tt", "replica"): (5.93, 68.4),
               ("ss_cold", "resistor"): (6.42, 77.4), ("ss_cold", "m8"): (1788.0, -22.3),
               ("ss_cold", "vdd"): (3.17, 59.9), ("ss_cold", "replica"): (93.1, -16.2),
               ("tt", "series"): (4.2, 71.3), ("ss_cold", "series"): (4.38, 76.8)}
    results = [nulling.Result(form, point, {"rz_gm6": figures[(point.name, form)][0],
                                            "pm_deg": figures[(point.name, form)][1],
                                            "rz_kohm": 2.7, "gain_db": 66.0,
                                            "ugf_mhz": 34.0, "crossings": 1.0})
               for point in points for form in nulling.FORMS]
    return {"table": results, "sweep": [], "length_um": 1.74, "resistance_kohm": 2.695,
            "target_kohm": 2.692, "typical": "tt", "locked": 1}


def test_table_rows_and_columns_line_up():
    block = nulling.report_block(outcome(), ("python3 -m launchsize.studies.nulling",
                                             "2026-12-25", "commit 0b63f00"))
    lines = block.splitlines()
    rules = [number for number, line in enumerate(lines) if line.startswith("====")]
    assert len(rules) == 3 and len(set(lines[number] for number in rules)) == 1
    gaps = [match.start() for match in re.finditer("  =", lines[rules[0]])]
    for line in lines[rules[1] + 1:rules[2]]:
        assert all(line[gap:gap + 2] == "  " for gap in gaps), line
    assert lines[rules[1] + 1].split() == ["tt", "tt,", "27", "C,", "1.2", "V,", "nom", "5.50",
                                           "6.14", "5.49", "5.93", "4.20", "74.6", "70.7", "73.4",
                                           "68.4", "71.3", "none"]
    assert lines[rules[1] + 2].split()[7:] == ["6.42", "1788", "3.17", "93.1", "4.38", "77.4",
                                               "-22.3", "59.9", "-16.2", "76.8", "m8,", "vdd,",
                                               "replica"]


def test_table_reads_as_restructuredtext():
    block = nulling.report_block(outcome(), ("python3 -m launchsize.studies.nulling",
                                             "2026-12-25", "commit 0b63f00"))
    settings = {"halt_level": 2, "report_level": 5}
    html = docutils.core.publish_string(block, writer_name="html",
                                        settings_overrides=settings).decode()
    assert html.count("<tr") == 4
    assert '<th class="head" colspan="5">Rz gm6</th>' in html


def test_report_keeps_its_written_text(tmp_path):
    path = tmp_path / "report.rst"
    path.write_text(f"Title\n=====\n\nWritten.\n\n{nulling.BEGIN}\nold\n"
                    f"{nulling.END}\n\nAfter.\n")
    nulling.write_report(f"{nulling.BEGIN}\nnew\n{nulling.END}", path)
    assert path.read_text() == (f"Title\n=====\n\nWritten.\n\n{nulling.BEGIN}\nnew\n"
                                f"{nulling.END}\n\nAfter.\n")

    path.write_text("Title\n=====\n\nNo generated section.\n")
    with pytest.raises(StudyError, match="no single generated section"):
        nulling.write_report("block", path)


def test_csv_columns(tmp_path):
    path = nulling.write_csv(outcome()["table"], tmp_path / "nulling.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == ("form,point,process,temp,vdd,passives,rz_kohm,rz_gm6,pm_deg,gain_db,"
                        "ugf_mhz")
    assert lines[7] == "m8,ss_cold,ss,-40,1.14,nom,2.7,1788,-22.3,66,34"


# ----------------------------------------------------------------------
# Rz at tt against the conductance of M8 and M13
# ----------------------------------------------------------------------
def test_measured_rz_against_conductance(tmp_path):
    netlist = tmp_path / "vdd.spice"
    schematic.write(schematic.load_sizes(RECORD), RECORD, netlist)
    typical = Condition("tt", "tt", 27.0, 1.2, "nom")
    vcm = json.loads(RECORD.read_text())["vcm_v"]
    values = {"vcm_v": vcm, "ibias_ua": 10.0, "cl_pf": 2.0}

    measured = nulling.run_point(netlist, typical, tmp_path / "bench", values)
    deck = verify.operating_point_deck(vcm, 10e-6, 2e-12, devices=("M6", "M8", "M13"))
    op = simulate.run_deck(deck, netlist, typical, tmp_path / "op")
    conductance_kohm = 1e-3 / (op["m8_gds"] + op["m13_gds"])
    assert measured["rz_kohm"] == pytest.approx(conductance_kohm, rel=0.05)
    assert measured["rz_gm6"] == pytest.approx(op["m6_gm"] * conductance_kohm * 1e3, rel=0.05)


SERIES = """\
.subckt miller_opamp VDD VSS INP INN OUT IBIAS
XM8 VA VC VZ VZ sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=2
XM13 VA VDD VP VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=1
XRP VP VZ VSS sky130_fd_pr__res_high_po_0p35 l=0.55
XCC VZ OUT sky130_fd_pr__cap_mim_m3_1 W=40 L=40
.ends
"""


def test_copy_of_the_series_form_keeps_its_inner_node():
    lines = nulling.nulling_copy(SERIES).splitlines()
    assert "XNULL_M13 null_va vdd null_vp 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=1" in lines
    assert "XNULL_RP null_vp null_vz 0 sky130_fd_pr__res_high_po_0p35 l=0.55" in lines
    # The node between M13 and its poly belongs to the copy, not to the amplifier
    assert not any(line.startswith("ENULL_VP") for line in lines)
    assert "ENULL_VZ null_vz 0 xamp.vz 0 1" in lines
    assert not any("CC" in line for line in lines)


def test_copy_without_a_path_from_va_to_vz_fails():
    broken = SERIES.replace("XRP VP VZ VSS", "XRP VP VQ VSS").replace("XM8 VA VC VZ VZ", "XM8 VA VC VQ VQ")
    with pytest.raises(StudyError, match="no element joins VA and VZ"):
        nulling.nulling_copy(broken)
