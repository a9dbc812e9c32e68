# ----------------------------------------------------------------------
# test_rewire.py    sizing record against its own layout's wiring
# ----------------------------------------------------------------------
import csv
import json

import pytest

from launchsize import rewire
from launchsize.rewire import RewireError, Shift, largest, report, shifts

DESIGN = "designs/opamp.toml"
SUMMARY = "designs/miller_opamp_wiring.toml"
RECORD = "build/design/miller_opamp.json"
PREDICTED = "build/design/predicted.csv"


def figures(gain=65.0, ugf=20.0, pm=60.0):
    return {"gain_db": gain, "ugf_mhz": ugf, "pm_deg": pm}


# ----------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------
@pytest.mark.parametrize("figure, recorded, rewired, holds", [
    ("pm_deg", 60.0, 60.49, True), ("pm_deg", 60.0, 60.51, False),
    ("pm_deg", 60.0, 59.51, True), ("pm_deg", 60.0, 59.49, False),
    ("gain_db", 65.0, 65.19, True), ("gain_db", 65.0, 65.21, False),
    ("gain_db", 65.0, 64.81, True), ("gain_db", 65.0, 64.79, False),
    ("ugf_mhz", 20.0, 20.39, True), ("ugf_mhz", 20.0, 20.41, False),
    ("ugf_mhz", 20.0, 19.61, True), ("ugf_mhz", 20.0, 19.59, False),
])
def test_each_bound_on_both_sides(figure, recorded, rewired, holds):
    assert Shift("tt", figure, recorded, rewired).holds is holds


def test_ugf_moves_as_a_ratio_by_hand():
    # 20 to 21 MHz is +5%, not +1 MHz; the other way is -4.76%
    assert Shift("tt", "ugf_mhz", 20.0, 21.0).move == pytest.approx(5.0)
    assert Shift("tt", "ugf_mhz", 21.0, 20.0).move == pytest.approx(-100 / 21)


@pytest.mark.parametrize("moves", [(0.3, -0.4), (-0.4, 0.3)])
def test_largest_move_in_both_orders(moves):
    found = [Shift("a", "pm_deg", 60.0, 60.0 + moves[0]), Shift("b", "pm_deg", 60.0, 60.0 + moves[1])]
    expected = "a" if abs(moves[0]) > abs(moves[1]) else "b"
    assert largest(found, "pm_deg").point == expected


def test_report_names_each_miss_and_fails():
    found = shifts({"tt": figures(), "ss_hot": figures()},
                   {"tt": figures(pm=60.2), "ss_hot": figures(ugf=20.6)})
    lines, passed = report(found)
    assert not passed
    assert any("FAIL ugf_mhz at ss_hot moves +3.000 %" in line for line in lines)
    assert lines[-1] == "rewire: FAIL, 5 of 6 figures within their bounds"


def test_report_passes_within_bounds():
    found = shifts({"tt": figures()}, {"tt": figures(gain=65.1, ugf=20.2, pm=59.7)})
    lines, passed = report(found)
    assert passed and lines[-1] == "rewire: PASS, 3 of 3 figures within their bounds"


@pytest.mark.parametrize("rewired, words", [
    ({}, "no rewired prediction at tt"),
    ({"tt": {"gain_db": 65.0, "ugf_mhz": 20.0}}, "no rewired pm_deg at tt"),
    ({"tt": figures(pm=float("nan"))}, "no rewired pm_deg at tt"),
])
def test_missing_rewired_figure_refused(rewired, words):
    with pytest.raises(RewireError, match=words):
        shifts({"tt": figures()}, rewired)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_missing_summary_fails(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert rewire.main(["--summary", str(tmp_path / "absent.toml"),
                        "--out", str(tmp_path / "rewired.csv")]) == 2
    assert "absent.toml" in capsys.readouterr().err


def test_garbled_record_fails(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"choice": {"cc_side": 40}}))
    assert rewire.main(["--summary", SUMMARY, "--record", str(record),
                        "--out", str(tmp_path / "rewired.csv")]) == 2
    assert "garbled sizing record" in capsys.readouterr().err


def test_garbled_predictions_fail(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    table = tmp_path / "predicted.csv"
    table.write_text((root / PREDICTED).read_text().replace("tt,", "tt,many,", 1))
    assert rewire.main(["--summary", SUMMARY, "--predicted", str(table),
                        "--out", str(tmp_path / "rewired.csv")]) == 2
    assert "garbled predictions" in capsys.readouterr().err


def test_same_summary_gives_the_recorded_figures(root, tmp_path, monkeypatch):
    # The record was sized with the design file's summary, so predicting it
    # again with that summary is a second computation of predicted.csv
    monkeypatch.chdir(root)
    out = tmp_path / "rewired.csv"
    assert rewire.main(["--summary", SUMMARY, "--out", str(out)]) == 0
    with out.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert rows and all(abs(float(row["move"])) < 1e-3 for row in rows)
