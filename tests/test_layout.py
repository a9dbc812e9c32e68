# ----------------------------------------------------------------------
# test_layout.py    layout writer
# ----------------------------------------------------------------------
import json
import os
import shutil

import klayout.db as db
import pytest

from launchsize.design import Device, load_sizes
from launchsize.layout.__main__ import main
from launchsize.layout.cells import (bias_mirror, input_pair, interleave, load_mirror,
                                     output_stage)
from launchsize.layout.magic import internal
from launchsize.layout.matched import (FINGER, TAP_GAP, contact_coverage, contact_cuts, draw,
                                       finger_name, make_finger)
from launchsize.layout.magic import Script

PROTOTYPE = "tests/cases/third_prototype.json"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"


ALL = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13")


@pytest.fixture
def devices(root):
    return load_sizes(root / PROTOTYPE, ALL)


def resized(devices, name, w, fingers, l=None):
    device = devices[name]
    return dict(devices, **{name: Device(name, device.model, w,
                                         device.l if l is None else l, fingers)})


def changed(root, tmp_path, change):
    data = json.loads((root / PROTOTYPE).read_text())
    change(data)
    path = tmp_path / "miller_opamp.json"
    path.write_text(json.dumps(data))
    return path


def centroid(array, device):
    fingers = [f for f in array.placed if f["device"] == device]
    return (sum(f["x"] for f in fingers) / len(fingers),
            sum(f["y"] for f in fingers) / len(fingers))


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
def test_on_grid_value_converts():
    assert internal(1.005) == 201
    assert internal(-0.13) == -26


def test_off_grid_value_fails():
    with pytest.raises(ValueError, match="grid"):
        internal(0.0025)


# ----------------------------------------------------------------------
# Contact cuts beside the gate
# ----------------------------------------------------------------------
@pytest.mark.parametrize("width, cuts", [
    # (W - 0.12 + 0.17) / 0.34 by hand, whole cuts only
    (24.0, 70), (24.2, 71), (15.0, 44), (13.5, 39), (6.0, 17),
    # Just either side of the 70th cut: 0.34 * 70 - 0.05 = 23.75 um
    (23.75, 70), (23.745, 69),
])
def test_contact_cuts_by_hand(width, cuts):
    assert contact_cuts(width) == cuts


@pytest.mark.parametrize("width", [24.0, 26.0, 15.0, 23.75, 14.5])
def test_an_even_column_loses_one_cut(width):
    coverage = contact_coverage(width)
    assert coverage < 100
    assert contact_cuts(width, coverage) == contact_cuts(width) - 1
    assert contact_cuts(width, coverage) % 2 == 1


@pytest.mark.parametrize("width", [24.2, 33.0, 13.5, 23.745])
def test_an_odd_column_is_kept_whole(width):
    assert contact_coverage(width) == 100.0


def test_finger_script_asks_for_the_coverage():
    script = Script("test")
    make_finger(script, "p", 24.0, 1.5)
    make_finger(script, "n", 24.2, 1.5)
    text = script.text()
    assert f"diffcov {contact_coverage(24.0):g}" in text
    assert "diffcov 100" in text


# ----------------------------------------------------------------------
# Patterns as placed
# ----------------------------------------------------------------------
@pytest.mark.parametrize("build, first, second", [(input_pair, "M1", "M2"),
                                                  (load_mirror, "M3", "M4")])
def test_devices_share_a_centroid(devices, build, first, second):
    array = build(devices)
    draw(array)
    assert centroid(array, first) == pytest.approx(centroid(array, second), abs=1e-9)


@pytest.mark.parametrize("build, names", [(input_pair, ("M1", "M2")),
                                          (load_mirror, ("M3", "M4"))])
def test_fingers_counted_and_balanced(devices, build, names):
    array = build(devices)
    draw(array)
    for name in names:
        fingers = [f for f in array.placed if f["device"] == name]
        assert len(fingers) == devices[name].fingers
        sides = [f["drain"] for f in fingers]
        assert sides.count("left") == sides.count("right")


@pytest.mark.parametrize("build", [input_pair, load_mirror])
def test_dummy_at_each_row_end(devices, build):
    array = build(devices)
    draw(array)
    for row in array.rows:
        assert row[0] == row[-1] == "D"
        assert "D" not in row[1:-1]


def test_input_pair_rows_are_abba_over_baab(devices):
    assert input_pair(devices).rows == ["DABBAD", "DBAABD"]


def test_rows_of_unequal_length_fail(devices):
    array = input_pair(devices)
    array.rows = ["DABBAD", "DBAAD"]
    with pytest.raises(ValueError, match="unequal"):
        draw(array)


def test_three_rows_fail(devices):
    array = input_pair(devices)
    array.rows = ["DABD", "DBAD", "DABD"]
    with pytest.raises(ValueError, match="two rows"):
        draw(array)


def test_fingers_of_unequal_size_fail(devices):
    unequal = dict(devices)
    unequal["M2"] = unequal["M2"].__class__("M2", devices["M2"].model, 40.0, 2.0, 4)
    with pytest.raises(ValueError, match="differ"):
        input_pair(unequal)


# ----------------------------------------------------------------------
# Bias mirror
# ----------------------------------------------------------------------
def test_interleave_of_even_counts_is_a_palindrome():
    row = interleave({"B": 6, "C": 16})
    assert row == row[::-1]
    assert row.count("B") == 6 and row.count("C") == 16
    assert "BB" not in row


def test_interleave_puts_single_units_beside_the_centre():
    row = interleave({"A": 1, "B": 6, "C": 16, "E": 1})
    assert row[11:13] == "AE"
    assert row[:11] == row[13:][::-1]


def test_interleave_single_odd_unit_takes_the_centre():
    assert interleave({"A": 1, "B": 2}) == "BAB"


def test_interleave_refuses_an_empty_letter():
    with pytest.raises(ValueError, match="at least one"):
        interleave({"A": 0, "B": 2})


def test_bias_mirror_counts_and_centroids(devices):
    devices = resized(devices, "M7", 128.0, 16)
    array = bias_mirror(devices)
    draw(array)
    centre = (array.placed[0]["x"] + array.placed[-1]["x"]) / 2
    for name in ("M5", "M7", "M9", "M12"):
        assert sum(f["device"] == name for f in array.placed) == devices[name].fingers
    for name in ("M5", "M7"):
        assert centroid(array, name)[0] == pytest.approx(centre, abs=1e-9)
    # M12 and M9 mirror each other about the centre
    assert centroid(array, "M12")[0] + centroid(array, "M9")[0] == pytest.approx(2 * centre)


def test_bias_mirror_unequal_unit_fails(devices):
    with pytest.raises(ValueError, match="differ in finger size"):
        bias_mirror(resized(devices, "M5", 60.0, 6))


# ----------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------
def test_output_stage_m11_at_the_centroid_of_m6(devices):
    array = output_stage(devices)
    draw(array)
    m11 = [f for f in array.placed if f["device"] == "M11"]
    assert len(m11) == 1
    pitch = array.placed[1]["x"] - array.placed[0]["x"]
    assert abs(m11[0]["x"] - centroid(array, "M6")[0]) <= pitch / 2 + TAP_GAP


def test_output_stage_fingers_share_the_gate_edge(devices):
    array = output_stage(devices)
    text = draw(array).text()
    m6, m11 = devices["M6"].finger_w, devices["M11"].w
    assert f"{{w {m11:g} l 1 nf 1 " in text and f"{{w {m6:g} l 1 nf 1 " in text
    y = {f["device"]: f["y"] for f in array.placed}
    assert y["M6"] - y["M11"] == pytest.approx((m11 - m6) / 2)
    getcells = [line.split()[2] for line in text.splitlines() if line.startswith("getcell")]
    assert set(getcells) == {"0"}


def test_output_stage_stripes_every_six_columns(devices):
    array = output_stage(devices)
    assert array.tap_columns == (6, 12)
    assert bias_mirror(resized(devices, "M7", 128.0, 16)).tap_columns == ()


def test_output_stage_lengths_must_agree(devices):
    with pytest.raises(ValueError, match="one length"):
        output_stage(resized(devices, "M11", 24.0, 1, l=2.0))


def test_output_stage_m11_of_two_fingers_fails(devices):
    with pytest.raises(ValueError, match="one finger"):
        output_stage(resized(devices, "M11", 24.0, 2))


# ----------------------------------------------------------------------
# Tap stripe of the load mirror
# ----------------------------------------------------------------------
def test_load_mirror_gap_holds_the_stripe(devices):
    array = load_mirror(devices)
    draw(array)
    xs = [finger["x"] for finger in array.placed]
    gaps = [round(right - left, 6) for left, right in zip(xs, xs[1:])]
    pitch = gaps[0]
    assert gaps == [pitch] * 4 + [round(pitch + TAP_GAP, 6)] + [pitch] * 4


def test_load_mirror_stripe_spans_the_ring(devices):
    text = draw(load_mirror(devices)).text().splitlines()
    stripes = [line for line, after in zip(text, text[1:])
               if after == "paint nsc" and line.startswith("box values")]
    # The ring comes from the kit's procedure, so only the stripe paints nsc
    assert len(stripes) == 1
    x0, y0, x1, y1 = map(int, stripes[0].split()[2:])
    assert (x1 - x0) * 0.005 == pytest.approx(0.17)
    assert (y1 - y0) * 0.005 > devices["M3"].finger_w


def test_tap_stripe_outside_the_rows_fails(devices):
    array = load_mirror(devices)
    array.tap_columns = (10,)
    with pytest.raises(ValueError, match="outside"):
        draw(array)


# ----------------------------------------------------------------------
# Scripts
# ----------------------------------------------------------------------
@pytest.mark.parametrize("build, generator", [
    (input_pair, "sky130::sky130_fd_pr__nfet_01v8_lvt_draw"),
    (load_mirror, "sky130::sky130_fd_pr__pfet_01v8_lvt_draw")])
def test_fingers_come_from_the_generator(devices, build, generator):
    text = draw(build(devices)).text()
    assert generator in text
    getcells = [line for line in text.splitlines() if line.startswith("getcell")]
    assert getcells and all(" finger_" in line for line in getcells)


# ----------------------------------------------------------------------
# Finger geometry against what the generator drew
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell, polarity, width", [("input_pair", "n", 12.0),
                                                   ("load_mirror", "p", 45.0)])
def test_finger_geometry_matches_generator(root, tmp_path, monkeypatch, cell, polarity, width):
    assert shutil.which("magic"), "magic is not on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert main(["--sizes", str(root / PROTOTYPE), "--build", str(tmp_path), cell]) == 0
    path = tmp_path / "gds" / f"{cell}.gds"
    assert path.is_file(), f"layout wrote no {path}"
    layout = db.Layout()
    layout.read(str(path))
    finger = layout.cell(finger_name(polarity, width, 2.0))
    assert finger is not None
    diff = db.Region(finger.begin_shapes_rec(layout.layer(65, 20))).bbox()
    metal = db.Region(finger.begin_shapes_rec(layout.layer(68, 20)))
    unit = layout.dbu
    centre = (diff.bottom + diff.top) / 2 * unit
    assert diff.height() * unit == pytest.approx(width, abs=0.001)
    assert centre == pytest.approx(FINGER[polarity]["diff_offset"], abs=0.003)
    strips = [box for box in (polygon.bbox() for polygon in metal.each())
              if box.bottom > diff.top]
    assert len(strips) == 1
    strip_centre = (strips[0].bottom + strips[0].top) / 2 * unit
    assert strip_centre - diff.top * unit == pytest.approx(FINGER[polarity]["gate_strip"],
                                                           abs=0.003)


@pytest.mark.parametrize("first, second", [("D1", "D2"), ("INN", "INP")])
def test_input_pair_routing_is_balanced(devices, first, second):
    array = input_pair(devices)
    draw(array)
    assert sorted(array.distances[first]) == sorted(array.distances[second])
    assert len(set(array.distances[first])) == 2


# ----------------------------------------------------------------------
# Sizing record on the command line
# ----------------------------------------------------------------------
def layout_refuses(path, tmp_path, capsys, words):
    assert main(["--sizes", str(path), "--build", str(tmp_path / "build"), "--script-only"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"layout: {path}: ")
    assert words in error
    assert not (tmp_path / "build" / "layout" / "input_pair.tcl").exists()


def test_scripts_from_the_prototype(root, tmp_path):
    assert main(["--sizes", str(root / PROTOTYPE), "--build", str(tmp_path),
                 "--script-only"]) == 0
    text = (tmp_path / "layout" / "load_mirror.tcl").read_text()
    assert "{w 45 l 2 nf 1 " in text


def test_missing_sizes_refused(tmp_path, capsys):
    layout_refuses(tmp_path / "absent.json", tmp_path, capsys, "cannot read the sizing record")


def test_garbled_sizes_refused(root, tmp_path, capsys):
    path = tmp_path / "miller_opamp.json"
    shutil.copy(root / PROTOTYPE, path)
    path.write_text(path.read_text()[:200])
    layout_refuses(path, tmp_path, capsys, "garbled sizing record")


def test_missing_device_refused(root, tmp_path, capsys):
    path = changed(root, tmp_path, lambda data: data["devices"].pop("M3"))
    layout_refuses(path, tmp_path, capsys, "missing device M3")


def test_wrong_model_refused(root, tmp_path, capsys):
    path = changed(root, tmp_path, lambda data: data["devices"]["M1"].update(model=PFET))
    layout_refuses(path, tmp_path, capsys, f"M1 has model {PFET}")


def test_finger_count_the_cell_cannot_draw_refused(root, tmp_path, capsys):
    def six_fingers(data):
        for name in ("M1", "M2"):
            data["devices"][name]["fingers"] = 6
    path = changed(root, tmp_path, six_fingers)
    layout_refuses(path, tmp_path, capsys, "two rows of four nfet fingers")
