# ----------------------------------------------------------------------
# test_nulling_attempts.py    attempts at the tracking form
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from launchsize.studies import nulling_attempts
from launchsize.studies.nulling_attempts import AttemptError

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build/design/forms/vdd.json"


def test_the_deep_well_netlist_moves_the_body_of_m13_alone(tmp_path):
    record = nulling_attempts.dnw_record(json.loads(RECORD.read_text()), 6, 0.75)
    text = nulling_attempts.dnw_netlist(record, tmp_path / "dnw.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("XM")]
    assert [line for line in lines if line.startswith("XM13 ")] == [
        "XM13 VA VDD VZ VZ sky130_fd_pr__nfet_01v8_lvt W=6 L=0.75 nf=1"]
    assert all(" VZ VZ " not in line for line in lines if not line.startswith(("XM13 ", "XM8 ")))


def test_a_netlist_without_m13_on_vss_fails(tmp_path):
    record = json.loads(RECORD.read_text())
    record["nulling"] = {"form": "m8"}
    record["devices"].pop("M13")
    with pytest.raises(AttemptError, match="no XM13"):
        nulling_attempts.dnw_netlist(record, tmp_path / "m8.spice")


def found(*values):
    return {f"p{index}": (rz, 60.0 + index) for index, rz in enumerate(values)}


def test_the_spread_text_names_its_least_and_greatest_points():
    assert nulling_attempts.spread_text(found(4.0, 5.2, 4.4)) == (
        "1.300", "4.00 (p0)", "5.20 (p1)", "60.0 (p0)")
    assert nulling_attempts.spread_text(found(5.2, 4.4, 4.0)) == (
        "1.300", "4.00 (p2)", "5.20 (p0)", "60.0 (p0)")


@pytest.mark.parametrize("values, margin, verdict", [
    ((4.0, 5.196), 61.0, "met"),          # spread 1.299
    ((4.0, 5.204), 61.0, "missed"),       # spread 1.301
    ((5.196, 4.0), 61.0, "met"),
    ((5.204, 4.0), 61.0, "missed"),
    ((4.0, 5.0), 59.9, "missed"),         # the phase margin under its limit
])
def test_the_target_at_its_edges(values, margin, verdict):
    found = {f"p{index}": (rz, margin + index) for index, rz in enumerate(values)}
    assert nulling_attempts.target_text(found) == verdict


def test_a_report_without_the_attempts_section_fails(tmp_path):
    path = tmp_path / "report.rst"
    path.write_text("Title\n=====\n\nNo generated section.\n")
    with pytest.raises(AttemptError, match="no single generated section"):
        nulling_attempts.write_report("block", path)


def test_a_garbled_or_missing_record_of_a_form_fails(tmp_path):
    garbled = tmp_path / "series.json"
    garbled.write_text('{"choice": ')
    with pytest.raises(nulling_attempts.nulling.StudyError, match="garbled sizing record"):
        nulling_attempts.nulling.read_record(garbled)
    with pytest.raises(nulling_attempts.nulling.StudyError, match="cannot read the sizing record"):
        nulling_attempts.nulling.read_record(tmp_path / "absent.json")


def test_a_study_without_the_series_record_fails(tmp_path):
    (tmp_path / "vdd.json").write_text(RECORD.read_text())
    with pytest.raises(nulling_attempts.nulling.StudyError, match="series.json"):
        nulling_attempts.study(ROOT / "designs/opamp.toml", ROOT / "build/tables", tmp_path,
                               tmp_path / "runs", 1, progress=lambda *_: None)
