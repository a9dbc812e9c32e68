# ----------------------------------------------------------------------
# test_verify.py    verify's inputs, runs and square-law scales
# ----------------------------------------------------------------------
import csv
import json
import math
import re
from pathlib import Path

import pytest

from launchsize import squarelaw, verify
from launchsize.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
NETLIST = ROOT / "cells/miller_opamp.spice"
FIGURE = re.compile(r"^(\w+) = ([-+.0-9eE]+)$")


def logged(path):
    """Figures that ngspice printed as 'name = number' in a run log."""
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def typical_only(monkeypatch):
    """load_design cut down to its first corner, tt."""
    real = verify.load_design

    def first(design):
        corners, values, data = real(design)
        assert corners[0].name == "tt"
        return corners[:1], values, data

    monkeypatch.setattr(verify, "load_design", first)


# ----------------------------------------------------------------------
# Garbled rows of the predictions, by their line in the file
# ----------------------------------------------------------------------
HEADER = "point,error,gm_m1_us,rz_gm6\n"
ROWS = ("tt,,252.1,5.9\n", "ss_hot,,209.5,6.1\n", "ff_cold,,299.7,6.4\n")


@pytest.mark.parametrize("bad", ["tt_hot,,211.9,5.8,7\n", "tt_hot,,211.9\n"])
@pytest.mark.parametrize("line", [2, 3])
def test_a_garbled_row_is_named_by_its_line(tmp_path, line, bad):
    rows = list(ROWS)
    rows.insert(line - 2, bad)
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + "".join(rows))
    with pytest.raises(VerifyError, match=rf"line {line} has the wrong count of fields"):
        verify.load_predictions(path)


@pytest.mark.xfail(strict=True, reason="csv.DictReader drops blank lines and load_predictions "
                   "counts rows, so a garbled row after a blank line is reported one line early")
def test_a_garbled_row_after_a_blank_line_is_named_by_its_line(tmp_path):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + ROWS[0] + "\n" + "tt_hot,,211.9,5.8,7\n")
    with pytest.raises(VerifyError, match=r"line 4 has"):
        verify.load_predictions(path)


@pytest.mark.xfail(strict=True, reason="a second row of one point replaces the first, "
                   "and neither is refused")
def test_two_rows_of_one_point_fail(tmp_path):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + ROWS[0] + ROWS[1] + "tt,,260.0,5.7\n")
    with pytest.raises(VerifyError, match="tt"):
        verify.load_predictions(path)


# ----------------------------------------------------------------------
# Operating point of the engine's schematic at tt in ngspice
# ----------------------------------------------------------------------
def test_operating_point_run_writes_under_its_folder(tmp_path):
    corners, values, _ = verify.load_design(DESIGN)
    typical = corners[0]
    assert typical.name == "tt"
    figures = verify.simulate_corner(typical, values, NETLIST, tmp_path, noise=False)

    assert [path.name for path in tmp_path.iterdir()] == ["op"]
    log = tmp_path / "op" / "run.log"
    assert log.is_file()
    assert figures == logged(log)
    for name in verify.DEVICES:
        for quantity in verify.QUANTITIES:
            assert math.isfinite(figures[f"{name.lower()}_{quantity}"])
    assert figures["m1_gm"] > 0 and figures["idd_ua"] > 0 and figures["gbw_mhz"] > 0


# ----------------------------------------------------------------------
# Square-law comparison on set numbers, against a hand calculation
# ----------------------------------------------------------------------
RECORD = {"gm1": 290.0, "gm4": 176.0, "gm6": 2900.0, "idd": 427.0, "cc": 2.2}
SIMULATED = {"m1_gm": 250e-6, "m4_gm": -150e-6, "m6_gm": 2550e-6, "idd_ua": 436.0,
             "gbw_mhz": 16.0}

# Record in uS, uA and pF, simulation in S, uA and MHz
HAND = {
    "gm M1":          (290.0, 250.0),
    "gm M4":          (176.0, 150.0),
    "gm M6":          (2900.0, 2550.0),
    "supply current": (427.0, 436.0),
    "GBW":            (290e-6 / (2 * math.pi * 2.2e-12) / 1e6, 16.0),
}


def set_record(path):
    figures = RECORD | {key: 10.0 for key in set(verify.SQUARE_LAW_RATIOS.values())}
    step = {"figures": [{"name": name, "value": value} for name, value in figures.items()]}
    path.write_text(json.dumps({"steps": [step]}))
    return path


def test_squarelaw_scales_against_a_hand_calculation(tmp_path, monkeypatch):
    typical_only(monkeypatch)
    monkeypatch.setattr(verify, "simulate_corner", lambda *arguments, **options: dict(SIMULATED))
    path, rows = verify.squarelaw_comparison(DESIGN, set_record(tmp_path / "opamp.json"),
                                             tmp_path, tmp_path / "runs", jobs=1)

    assert HAND["GBW"][0] == pytest.approx(20.979, rel=1e-4)
    assert [row[1] for row in rows] == list(HAND)
    for corner, label, guess, value, ratio, _ in rows:
        expected, simulated = HAND[label]
        assert corner == "tt"
        assert guess == pytest.approx(expected, rel=1e-9), label
        assert value == pytest.approx(simulated, rel=1e-9), label
        assert ratio == pytest.approx(expected / simulated, rel=1e-9), label

    with path.open() as handle:
        written = {row["figure"]: row for row in csv.DictReader(handle)}
    for label, (expected, simulated) in HAND.items():
        assert float(written[label]["ratio"]) == pytest.approx(expected / simulated, abs=1e-4)


def test_squarelaw_comparison_at_tt_against_its_own_run(tmp_path, monkeypatch):
    """One ngspice run of the square-law schematic at tt, with every line
    recomputed from the record and the run log."""
    typical_only(monkeypatch)
    record = squarelaw.write(squarelaw.size(squarelaw.load_inputs(DESIGN)), tmp_path / "squarelaw")
    path, _ = verify.squarelaw_comparison(DESIGN, record, tmp_path, tmp_path / "runs", jobs=1)

    steps = json.loads(record.read_text())["steps"]
    design = {figure["name"]: figure["value"] for step in steps for figure in step["figures"]}
    simulated = logged(tmp_path / "runs" / "squarelaw_tt" / "op" / "run.log")
    gbw = design["gm1"] * 1e-6 / (2 * math.pi * design["cc"] * 1e-12) / 1e6
    hand = {
        "gm M1":          (design["gm1"], abs(simulated["m1_gm"]) * 1e6),
        "gm M4":          (design["gm4"], abs(simulated["m4_gm"]) * 1e6),
        "gm M6":          (design["gm6"], abs(simulated["m6_gm"]) * 1e6),
        "supply current": (design["idd"], simulated["idd_ua"]),
        "GBW":            (gbw, simulated["gbw_mhz"]),
    }

    with path.open() as handle:
        written = {row["figure"]: row for row in csv.DictReader(handle)}
    assert set(written) == set(hand)
    for label, (expected, value) in hand.items():
        row = written[label]
        assert row["corner"] == "tt"
        assert float(row["predicted"]) == pytest.approx(expected, rel=1e-4), label
        assert float(row["simulated"]) == pytest.approx(value, rel=1e-4), label
        assert float(row["ratio"]) == pytest.approx(expected / value, rel=2e-4), label
