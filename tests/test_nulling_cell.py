# ----------------------------------------------------------------------
# test_nulling_cell.py    layout cell of the nulling network
# ----------------------------------------------------------------------
import dataclasses
import json
import os
import shutil

import klayout.db as db
import pytest

from launchsize.design import load_design
from launchsize.layout.__main__ import main
from launchsize.layout.nulling import groups, nulling

PROTOTYPE = "tests/cases/third_prototype.json"
NFET      = "sky130_fd_pr__nfet_01v8_lvt"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR  = "sky130_fd_pr__res_high_po_0p35"

TAP      = (65, 44)
NWELL    = (64, 20)
POLY_RES = (66, 13)


@pytest.fixture
def vdd_form(root):
    return load_design(root / PROTOTYPE)


@pytest.fixture
def series_path(root, tmp_path):
    data = json.loads((root / PROTOTYPE).read_text())
    data["nulling"] = {"form": "series", "rz": {"model": RESISTOR, "l": 0.6}}
    path = tmp_path / "miller_opamp.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def series_form(series_path):
    return load_design(series_path)


def lines(drawn):
    return [line.split() for line in drawn.instances]


# ----------------------------------------------------------------------
# Groups and netlist lines
# ----------------------------------------------------------------------
def test_groups_and_their_rings(series_form):
    arrays = groups(series_form)
    found = {name: (array.cell, array.polarity, array.ring_net)
             for name, array in arrays.items()}
    assert found == {"M10": ("nulling_m10", "p", "VB"),
                     "M8":  ("nulling_m8", "p", "VZ"),
                     "M13": ("nulling_m13", "n", "VSS")}
    assert arrays["M13"].room > 0


def test_series_form_lines(series_form):
    drawn = nulling(series_form)
    assert drawn.ports == ["VA", "VB", "VC", "VDD", "VSS", "VZ"]
    assert lines(drawn) == [
        ["XM8", "VA", "VC", "VZ", "VZ", PFET, "L=0.5", "W=40", "nf=4"],
        ["XM10", "VC", "VC", "VB", "VB", PFET, "L=1", "W=20", "nf=2"],
        ["XM13", "VA", "VDD", "VP", "VSS", NFET, "L=0.35", "W=13", "nf=1"],
        ["XRP", "VP", "VZ", "VSS", RESISTOR, "l=0.6"],
    ]


def test_vdd_form_lines(vdd_form):
    assert groups(vdd_form)["M13"].room == 0
    assert lines(nulling(vdd_form)) == [
        ["XM8", "VA", "VC", "VZ", "VZ", PFET, "L=0.5", "W=40", "nf=4"],
        ["XM10", "VC", "VC", "VB", "VB", PFET, "L=1", "W=20", "nf=2"],
        ["XM13", "VA", "VDD", "VZ", "VSS", NFET, "L=0.35", "W=13", "nf=1"],
    ]


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def test_unknown_form_refused(vdd_form):
    with pytest.raises(ValueError, match="series and vdd forms, not replica"):
        nulling(dataclasses.replace(vdd_form, form="replica"))


def test_single_finger_m8_refused(vdd_form):
    devices = dict(vdd_form.devices)
    devices["M8"] = dataclasses.replace(devices["M8"], w=10.0, fingers=1)
    with pytest.raises(ValueError, match="at least 2 fingers of M8"):
        nulling(dataclasses.replace(vdd_form, devices=devices))


# ----------------------------------------------------------------------
# Layout through Magic
# ----------------------------------------------------------------------
def test_three_rings_and_the_resistor_in_m13_ring(series_path, tmp_path, monkeypatch):
    assert shutil.which("magic"), "magic is not on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    build = tmp_path / "build"
    assert main(["--sizes", str(series_path), "--build", str(build), "nulling"]) == 0
    path = build / "gds" / "nulling.gds"
    assert path.is_file(), f"layout wrote no {path}"

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("nulling")

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    rings = [polygon for polygon in region(TAP).merged().each() if polygon.holes()]
    assert len(rings) == 3
    wells = region(NWELL)
    inner = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    substrate = [hole for ring, hole in zip(rings, inner)
                 if (db.Region(ring) & wells).is_empty()]
    assert len(substrate) == 1

    marker = region(POLY_RES)
    assert not marker.is_empty()
    assert (marker - substrate[0]).is_empty()
