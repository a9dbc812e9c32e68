# ----------------------------------------------------------------------
# test_layout.py    layout writer
# ----------------------------------------------------------------------
import klayout.db as db
import pytest

from launchsize.design import load_design
from launchsize.layout.cells import input_pair, load_mirror
from launchsize.layout.magic import internal
from launchsize.layout.matched import FINGER, draw, finger_name


@pytest.fixture
def devices(root):
    return load_design(root / "designs" / "opamp.toml")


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
    changed = dict(devices)
    changed["M2"] = changed["M2"].__class__("M2", devices["M2"].model, 40.0, 2.0, 4)
    with pytest.raises(ValueError, match="differ"):
        input_pair(changed)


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
                                                   ("load_mirror", "p", 15.0)])
def test_finger_geometry_matches_generator(root, cell, polarity, width):
    path = root / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout"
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
