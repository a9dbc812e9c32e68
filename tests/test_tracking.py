# ----------------------------------------------------------------------
# test_tracking.py    tracking check and verify comparisons on set data
# ----------------------------------------------------------------------
import csv
import json
import math
import re
from pathlib import Path

import pytest

from launchsize import amplifier, tracking, verify
from launchsize.tables import TableCorner, load_table
from launchsize.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
NETLIST = ROOT / "cells/miller_opamp.spice"
PREDICTED = ROOT / "build/design/predicted.csv"
LOCKED = ("tt", "ss_hot", "ff_cold", "tt_cold", "tt_hot", "ss_room")
HELD = ("tt", "tt_hot", "ss_hot")


def point(vb_va_mv=10.0, margin9_mv=100.0, rz_gm6=5.0, rpoly_ohm=None):
    """Simulated operating point with the figures the check reads. With
    rpoly_ohm, M13's channel is raised so that Rz holds the poly in series."""
    gm6 = 2e-3
    branch = 0.3 * gm6 / rz_gm6
    op = {"node_va": 0.65, "node_vb": 0.65 + vb_va_mv * 1e-3, "m9_vds": 0.2,
          "m9_vdsat": 0.2 - margin9_mv * 1e-3, "m6_gm": gm6,
          "m8_gds": 0.7 * gm6 / rz_gm6, "m13_gds": branch}
    if rpoly_ohm is not None:
        op.update(m13_gds=1 / (1 / branch - rpoly_ohm), rpoly_ohm=rpoly_ohm)
    return op


def predictions(rz_gm6=5.0):
    return {name: {"point": name, "error": "", "rz_gm6": f"{rz_gm6}"} for name in LOCKED}


@pytest.fixture(scope="module")
def settings():
    return tracking.load_settings(DESIGN)


def test_settings_come_from_the_design_file(settings):
    assert settings.corners == HELD
    assert settings.locked == LOCKED
    assert (settings.vb_va_mv, settings.margin9_mv, settings.rz_tolerance) == (50, 50, 0.10)


# ----------------------------------------------------------------------
# Each limit just past on both sides
# ----------------------------------------------------------------------
@pytest.mark.parametrize("figure, keyword, holding, failing", [
    ("|VB - VA|", "vb_va_mv", 49.0, 51.0),
    ("|VB - VA|", "vb_va_mv", -49.0, -51.0),
    ("VDS9 - VDSAT9", "margin9_mv", 51.0, 49.0),
])
def test_limit_just_past_each_side(settings, figure, keyword, holding, failing):
    for value, passes in ((holding, True), (failing, False)):
        points = {name: point() for name in LOCKED}
        points["tt_hot"] = point(**{keyword: value})
        items = tracking.check(points, predictions(), settings)
        item = next(i for i in items if i.figure == figure and i.corner == "tt_hot")
        assert item.passed is passes, (value, item)
        assert all(i.passed for i in items if i is not item)


@pytest.mark.parametrize("rpoly_ohm", [None, 1500.0], ids=["vdd", "series"])
@pytest.mark.parametrize("ratio, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_rz_gm6_against_its_target(settings, ratio, passes, rpoly_ohm):
    points = {name: point(rpoly_ohm=rpoly_ohm) for name in LOCKED}
    points["tt_cold"] = point(rz_gm6=5.0 * ratio, rpoly_ohm=rpoly_ohm)
    items = tracking.check(points, predictions(5.0), settings, poly=rpoly_ohm is not None)
    item = next(i for i in items if i.figure == "Rz gm6" and i.corner == "tt_cold")
    assert item.value == pytest.approx(5.0 * ratio)
    assert item.passed is passes


def test_series_points_without_the_poly_fail(settings):
    points = {name: point() for name in LOCKED}
    with pytest.raises(VerifyError, match=r"^tt: the schematic has the poly XRP, but the "
                                          r"operating point lacks its resistance rpoly_ohm$"):
        tracking.check(points, predictions(), settings, poly=True)


def test_cold_corners_are_not_held_to_the_bias_limits(settings):
    points = {name: point() for name in LOCKED}
    points["tt_cold"] = point(vb_va_mv=125.0, margin9_mv=-70.0)
    assert all(item.passed for item in tracking.check(points, predictions(), settings))


# ----------------------------------------------------------------------
# Worst corner with unequal values in both orders
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values", [(20.0, 40.0), (40.0, 20.0)])
def test_worst_gap_in_both_orders(settings, values):
    points = {name: point() for name in LOCKED}
    points["tt"] = point(vb_va_mv=values[0])
    points["ss_hot"] = point(vb_va_mv=values[1])
    item = tracking.worst(tracking.check(points, predictions(), settings), "|VB - VA|")
    assert item.corner == ("tt" if values[0] > values[1] else "ss_hot")


@pytest.mark.parametrize("values", [(60.0, 90.0), (90.0, 60.0)])
def test_worst_margin_in_both_orders(settings, values):
    points = {name: point() for name in LOCKED}
    points["tt"] = point(margin9_mv=values[0])
    points["tt_hot"] = point(margin9_mv=values[1])
    item = tracking.worst(tracking.check(points, predictions(), settings), "VDS9 - VDSAT9")
    assert item.corner == ("tt" if values[0] < values[1] else "tt_hot")


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
def test_missing_operating_points_fail(tmp_path):
    with pytest.raises(VerifyError, match="cannot read"):
        tracking.load_points(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"tt": 3}'])
def test_garbled_operating_points_fail(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(VerifyError, match="garbled"):
        tracking.load_points(path)


def test_a_corner_without_an_operating_point_fails(settings):
    points = {name: point() for name in LOCKED if name != "ss_hot"}
    with pytest.raises(VerifyError, match="ss_hot"):
        tracking.check(points, predictions(), settings)


def test_an_operating_point_without_a_figure_fails(settings):
    points = {name: point() for name in LOCKED}
    del points["tt"]["m9_vdsat"]
    with pytest.raises(VerifyError, match="m9_vdsat"):
        tracking.check(points, predictions(), settings)


def test_a_corner_missing_from_the_configuration_fails(tmp_path):
    text = DESIGN.read_text().replace('margin9_corners = ["tt", "tt_hot", "ss_hot"]',
                                      'margin9_corners = ["tt", "nowhere"]')
    assert "nowhere" in text
    text = re.sub(r'^limits\s*=.*$', f'limits   = "{ROOT / "signoff/opamp.limits.toml"}"', text,
                  flags=re.M)
    design = tmp_path / "opamp.toml"
    design.write_text(text)
    with pytest.raises(VerifyError, match="nowhere"):
        tracking.load_settings(design)


def test_a_configuration_without_tracking_limits_fails(tmp_path):
    text = re.sub(r"^vb_va_mv\s*=.*$", "", DESIGN.read_text(), flags=re.M)
    text = re.sub(r'^limits\s*=.*$', f'limits   = "{ROOT / "signoff/opamp.limits.toml"}"', text,
                  flags=re.M)
    design = tmp_path / "opamp.toml"
    design.write_text(text)
    with pytest.raises(VerifyError, match="vb_va_mv"):
        tracking.load_settings(design)


# ----------------------------------------------------------------------
# verify: the ratio gate and its inputs
# ----------------------------------------------------------------------
def simulated_op():
    op = {}
    for name in verify.DEVICES:
        op[f"{name.lower()}_gm"] = 100e-6
        op[f"{name.lower()}_gds"] = 10e-6
    op.update(vn_100k_nv=14.0, gbw_mhz=30.0)
    return op


def predicted_row(scale=1.0, device="M1"):
    row = {"point": "tt", "error": ""}
    for name in verify.DEVICES:
        key = "gds" if name in verify.CONDUCTANCE else "gm"
        value = 10.0 if key == "gds" else 100.0
        row[f"{key}_{name.lower()}_us"] = f"{value * (scale if name == device else 1.0)}"
    row.update(noise_nv="14.0", gbw_mhz="30.0", rz_gm6=f"{100e-6 / 20e-6}", offset_mv="1.3")
    return {"tt": row}


@pytest.mark.parametrize("ratio, verdict", [(0.49, "fail"), (0.51, "pass"), (1.99, "pass"),
                                            (2.01, "fail")])
def test_ratio_gate(ratio, verdict):
    rows = verify.compare_corner("tt", simulated_op(), predicted_row(ratio, "M7"))
    row = next(row for row in rows if row[1] == "gm M7")
    assert row[4] == pytest.approx(ratio)
    assert row[5] == verdict
    assert all(other[5] == "pass" for other in rows if other is not row)


# Branch 1/(100 kOhm + 1.5 kOhm) = 9.852 uS, Rz = 1/(10 + 9.852) uS,
# Rz gm6 = 100/19.852 = 5.037
SERIES_RZ_GM6 = 5.0373


@pytest.mark.parametrize("ratio, verdict", [(1.09, "pass"), (1.11, "fail"), (0.91, "pass"),
                                            (0.89, "fail")])
def test_series_form_compares_the_poly(ratio, verdict):
    rows = predicted_row()
    rows["tt"]["rpoly_kohm"] = f"{1.5 * ratio}"
    compared = verify.compare_corner("tt", simulated_op() | {"rpoly_ohm": 1500.0}, rows, poly=True)
    found = {row[1]: row for row in compared}
    assert found["Rz gm6"][3] == pytest.approx(SERIES_RZ_GM6, rel=1e-4)
    assert found["R poly"][2:] == (pytest.approx(1.5 * ratio), pytest.approx(1.5),
                                   pytest.approx(ratio), verdict)
    assert all(row[5] == "pass" for row in compared if row[1] != "R poly")


def test_vdd_form_has_no_row_of_the_poly():
    rows = verify.compare_corner("tt", simulated_op() | {"rpoly_ohm": 1500.0}, predicted_row())
    found = {row[1]: row for row in rows}
    assert "R poly" not in found
    assert found["Rz gm6"][3] == pytest.approx(5.0)


def test_conductance_of_the_nulling_pair_is_compared():
    rows = verify.compare_corner("tt", simulated_op(), predicted_row(3.0, "M13"))
    assert [row[5] for row in rows if row[1] == "gds M13"] == ["fail"]


def test_a_device_missing_from_the_operating_point_fails():
    op = simulated_op()
    del op["m10_gm"]
    with pytest.raises(VerifyError, match="m10_gm"):
        verify.compare_corner("tt", op, predicted_row())


@pytest.mark.parametrize("text, match", [
    ("point,gm_m1_us\ntt,1,2\n", "wrong count"),
    ("", "no header"),
])
def test_garbled_predictions_fail(tmp_path, text, match):
    path = tmp_path / "predicted.csv"
    path.write_text(text)
    with pytest.raises(VerifyError, match=match):
        verify.load_predictions(path)


def test_a_garbled_figure_in_the_predictions_fails():
    rows = predicted_row()
    rows["tt"]["gbw_mhz"] = "fast"
    with pytest.raises(VerifyError, match="garbled gbw_mhz"):
        verify.compare_corner("tt", simulated_op(), rows)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(VerifyError, match="cannot read"):
        verify.load_predictions(tmp_path / "none.csv")


@pytest.mark.parametrize("ratio, verdict", [(1.24, "pass"), (1.26, "fail"), (0.76, "pass"),
                                            (0.74, "fail")])
def test_offset_within_a_quarter(ratio, verdict):
    samples = [-1.0, 1.0] * 20
    sigma = math.sqrt(40 / 39)
    rows = predicted_row()
    rows["tt"]["offset_mv"] = f"{ratio * sigma}"
    assert verify.offset_row("tt", samples, rows)[5] == verdict


# ----------------------------------------------------------------------
# One predicted gm against a hand calculation
# ----------------------------------------------------------------------
def test_gm_of_the_reference_diode_against_a_hand_calculation():
    """M12 carries IBIAS as a diode: gm is the slope of its own current at its VGS."""
    with PREDICTED.open() as handle:
        row = next(row for row in csv.DictReader(handle) if row["point"] == "tt")
    record = json.loads((ROOT / "build/design/miller_opamp.json").read_text())
    width = record["devices"]["M12"]["w"]
    length = record["devices"]["M12"]["l"]
    table = load_table(ROOT / "build/tables", "nfet_01v8_lvt", TableCorner("tt", "tt", 27.0),
                       "sky130")
    current = 10e-6 / width
    low, high = 0.2, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if table.current(length, middle, middle) < current:
            low = middle
        else:
            high = middle
    vgs, step = (low + high) / 2, 0.005
    # Slope at fixed VDS = VGS, as the mirror's gate sees it
    slope = (table.current(length, vgs + step, vgs) - table.current(length, vgs - step, vgs)) / (2 * step)
    hand = slope * width * 1e6
    assert float(row["gm_m12_us"]) == pytest.approx(hand, rel=0.03)
    assert not float(row["gm_m12_us"]) == pytest.approx(2 * hand, rel=0.03)


# ----------------------------------------------------------------------
# Square-law sizing, as data
# ----------------------------------------------------------------------
def test_squarelaw_netlist_takes_the_ratios_at_one_length():
    figures = {key: 10.0 for key in set(verify.SQUARE_LAW_RATIOS.values())}
    figures.update(wl6=165.876, cc=2.2)
    text = verify.squarelaw_netlist(figures)
    assert "XM13" not in text
    line = next(line for line in text.splitlines() if line.startswith("XM6 "))
    assert f"W={165.876 * verify.SQUARE_LAW_LENGTH:.3f}" in line
    assert f"L={verify.SQUARE_LAW_LENGTH:g}" in line and "nf=9" in line


@pytest.mark.parametrize("text", ["{broken", '{"steps": [{"figures": [{"name": "wl1"}]}]}'])
def test_garbled_squarelaw_record_fails(tmp_path, text):
    path = tmp_path / "opamp.json"
    path.write_text(text)
    with pytest.raises(VerifyError, match="garbled"):
        verify.squarelaw_figures(path)


def test_squarelaw_record_without_a_ratio_fails():
    with pytest.raises(VerifyError, match="wl8"):
        verify.squarelaw_netlist({key: 1.0 for key in set(verify.SQUARE_LAW_RATIOS.values())
                                  if key != "wl8"} | {"cc": 2.2})


# ----------------------------------------------------------------------
# tracking.run: settings refused and the printed report
# ----------------------------------------------------------------------
def design_file(tmp_path, corners_line=None):
    """designs/opamp.toml with its limits file by full path, and another
    margin9_corners line if given (an empty one drops it)."""
    text = DESIGN.read_text()
    if corners_line is not None:
        text, count = re.subn(r"^margin9_corners\s*=.*$", corners_line, text, flags=re.M)
        assert count == 1
    text = re.sub(r'^limits\s*=.*$', f'limits   = "{ROOT / "signoff/opamp.limits.toml"}"', text,
                  flags=re.M)
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("line", ["margin9_corners = []", "", 'margin9_corners = "tt"',
                                  "margin9_corners = 3"])
def test_margin9_corners_empty_missing_or_not_a_list_fail(tmp_path, line):
    with pytest.raises(VerifyError, match=r"\[bias\] names no margin9_corners"):
        tracking.load_settings(design_file(tmp_path, line))


def test_margin9_corners_of_numbers_fail(tmp_path):
    with pytest.raises(VerifyError, match="margin9_corners names 1, which is no locked corner"):
        tracking.load_settings(design_file(tmp_path, "margin9_corners = [1]"))


def vdd_netlist(tmp_path):
    """The schematic in the vdd form: M13's source on VZ and no poly."""
    lines = [line.replace(" VP ", " VZ ") if line.startswith("XM13 ") else line
             for line in NETLIST.read_text().splitlines() if not line.startswith("XRP ")]
    path = tmp_path / "miller_opamp.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def report(tmp_path, capsys, points, netlist=None):
    """Exit status and printed lines of tracking.main on files in tmp_path,
    by default on the schematic in the vdd form."""
    points_path = tmp_path / "operating_points.json"
    points_path.write_text(json.dumps(points))
    predicted_path = tmp_path / "predicted.csv"
    predicted_path.write_text("point,error,rz_gm6\n" + "".join(f"{name},,5.5\n" for name in LOCKED))
    status = tracking.main([str(design_file(tmp_path)), "--points", str(points_path),
                            "--predicted", str(predicted_path),
                            "--netlist", str(netlist or vdd_netlist(tmp_path))])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def test_report_names_each_failing_item_with_its_unit(tmp_path, capsys):
    points = {name: point(rz_gm6=5.5) for name in LOCKED}
    points["tt"] = point(vb_va_mv=12.5, margin9_mv=80.0, rz_gm6=5.3)
    points["tt_hot"] = point(vb_va_mv=61.5, margin9_mv=72.5, rz_gm6=5.7)
    points["ss_hot"] = point(vb_va_mv=-20.0, margin9_mv=33.5, rz_gm6=5.5)
    points["ff_cold"] = point(rz_gm6=6.2)
    status, lines, err = report(tmp_path, capsys, points)
    assert lines == [
        "tracking: worst |VB - VA| 61.5 mV at tt_hot (at most 50 mV)",
        "tracking: worst VDS9 - VDSAT9 33.5 mV at ss_hot (at least 50 mV)",
        "tracking: worst Rz gm6 6.2 at ff_cold (5.5 within 10%)",
        "tracking: FAIL |VB - VA| at tt_hot: 61.5 mV, at most 50 mV",
        "tracking: FAIL VDS9 - VDSAT9 at ss_hot: 33.5 mV, at least 50 mV",
        "tracking: FAIL Rz gm6 at ff_cold: 6.2, 5.5 within 10%",
        "tracking: 9 of 12 items hold",
    ]
    assert (status, err) == (1, "")


def test_report_of_a_holding_design(tmp_path, capsys):
    points = {name: point(rz_gm6=5.5) for name in LOCKED}
    points["tt_hot"] = point(vb_va_mv=31.5, margin9_mv=57.5, rz_gm6=5.9)
    status, lines, err = report(tmp_path, capsys, points)
    assert lines == [
        "tracking: worst |VB - VA| 31.5 mV at tt_hot (at most 50 mV)",
        "tracking: worst VDS9 - VDSAT9 57.5 mV at tt_hot (at least 50 mV)",
        "tracking: worst Rz gm6 5.9 at tt_hot (5.5 within 10%)",
        "tracking: 12 of 12 items hold",
    ]
    assert (status, err) == (0, "")


def test_report_of_a_holding_series_design(tmp_path, capsys):
    points = {name: point(rz_gm6=5.5, rpoly_ohm=1500.0) for name in LOCKED}
    points["tt_hot"] = point(vb_va_mv=31.5, margin9_mv=57.5, rz_gm6=5.9, rpoly_ohm=1600.0)
    status, lines, err = report(tmp_path, capsys, points, NETLIST)
    assert lines[2:] == [
        "tracking: worst Rz gm6 5.9 at tt_hot (5.5 within 10%)",
        "tracking: 12 of 12 items hold",
    ]
    assert (status, err) == (0, "")


def test_report_of_series_points_without_the_poly_exits_2(tmp_path, capsys):
    points = {name: point() for name in LOCKED}
    status, lines, err = report(tmp_path, capsys, points, NETLIST)
    assert (status, lines) == (2, [])
    assert err == ("tracking: tt: the schematic has the poly XRP, but the operating point "
                   "lacks its resistance rpoly_ohm\n")


def test_report_without_operating_points_exits_2(tmp_path, capsys):
    status = tracking.main([str(design_file(tmp_path)), "--points", str(tmp_path / "none.json"),
                            "--predicted", str(PREDICTED)])
    out, err = capsys.readouterr()
    assert (status, out) == (2, "")
    assert err.startswith("tracking: ") and "cannot read the operating points" in err


def test_report_of_an_empty_item_list_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(tracking, "check", lambda *arguments: [])
    points = {name: point() for name in LOCKED}
    status, lines, err = report(tmp_path, capsys, points)
    assert (status, lines) == (2, [])
    assert err == "tracking: no item of |VB - VA|\n"


def test_report_without_one_figure_exits_2(tmp_path, capsys, monkeypatch):
    checked = tracking.check
    monkeypatch.setattr(tracking, "check", lambda *arguments: [
        item for item in checked(*arguments) if item.figure != "Rz gm6"])
    points = {name: point() for name in LOCKED}
    status, lines, err = report(tmp_path, capsys, points)
    assert (status, lines) == (2, [])
    assert err == "tracking: no item of Rz gm6\n"
