# ----------------------------------------------------------------------
# test_top_layout.py    layout of the whole amplifier
# ----------------------------------------------------------------------
import os
import re
import shutil

import klayout.db as db
import pytest

from launchsize.design import SIZES, load_design
from launchsize.layout.__main__ import main
from launchsize.layout.magic import Script
from launchsize.layout.top import PORTS, Placed, Router, _spans, miller_opamp

PROTOTYPE = "tests/cases/third_prototype.json"


@pytest.fixture(params=[SIZES, PROTOTYPE])
def record(root, request):
    path = root / request.param
    assert path.is_file(), f"{request.param} is missing (run make size)"
    return load_design(path)


def placements(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"getcell (\w+) (\S+) child 0 0 parent (-?\d+) (-?\d+)", line)
        if match:
            found[match[1]] = (match[2], int(match[3]) * 0.005, int(match[4]) * 0.005)
    return found


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
def test_groups_stand_in_signal_order(record):
    drawn = miller_opamp(record)
    placed = placements(drawn.script.text().split("# Cell miller_opamp")[1])
    assert set(placed) == {"input_pair", "load_mirror", "bias_mirror", "output_stage",
                           "nulling", "miller_cap"}
    # Flipped cells are placed by their top edge
    bottom = {name: y for name, (_, _, y) in placed.items()}
    assert bottom["input_pair"] < bottom["bias_mirror"] < bottom["output_stage"]
    assert bottom["output_stage"] < bottom["miller_cap"]
    assert placed["nulling"][1] > placed["output_stage"][1]


def test_every_port_is_labelled_in_the_top_cell(record):
    text = miller_opamp(record).script.text().split("# Cell miller_opamp")[1]
    labels = re.findall(r"label (\w+) c (metal\d)", text)
    assert sorted(name for name, _ in labels) == sorted(PORTS)


def test_placed_point_flips_about_the_x_axis():
    cell = Placed("cell", (-1.0, -10.0, 5.0, 2.0), flip=True)
    cell.put(0.0, 0.0)
    assert cell.world() == pytest.approx((0.0, 0.0, 6.0, 12.0))
    assert cell.point(0.0, 2.0) == pytest.approx((1.0, 0.0))
    assert cell.point(0.0, -10.0) == pytest.approx((1.0, 12.0))


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------
def router():
    return Router(Script("test"), {(0, "A"): 0.0, (0, "B"): 1.0})


def test_stub_takes_the_next_place_where_one_lies():
    routing = router()
    routing.vertical(2.0, 0.0, 10.0)
    assert routing.pick([2.0, 2.5, 3.0], 5.0, 12.0) == 3.0


def test_stub_shares_a_place_clear_of_the_other_in_height():
    routing = router()
    routing.vertical(2.0, 0.0, 10.0)
    assert routing.pick([2.0, 3.0], 10.6, 20.0) == 2.0
    assert routing.pick([2.0, 3.0], 10.4, 20.0) == 3.0


def test_keepout_is_avoided_in_either_order():
    routing = router()
    routing.keepouts.append((4.0, 0.0, 10.0))
    assert routing.pick([4.0, 5.0], 1.0, 2.0) == 5.0
    assert routing.pick([5.0, 4.0], 1.0, 2.0) == 5.0


def test_no_room_fails():
    routing = router()
    routing.vertical(2.0, 0.0, 10.0)
    with pytest.raises(ValueError, match="no room"):
        routing.pick([2.0, 2.5], 1.0, 2.0)


def test_wide_strap_keeps_its_spacing():
    routing = router()
    routing.vertical(2.0, 0.0, 10.0, width=0.9)
    assert not routing.free(3.1, 0.0, 10.0, width=0.9)
    assert routing.free(3.2, 0.0, 10.0, width=0.9)


def test_crossings_leave_out_the_wide_nets():
    routing = router()
    routing.vertical(2.0, 0.0, 10.0, net="VA")
    routing.vertical(4.0, 0.0, 10.0, width=0.9, net="OUT")
    routing.vertical(6.0, 0.0, 10.0, net="VDD")
    assert routing.crossings("VDD", 4.0, 5.0, 0.0, 10.0) == [(2.0, 0.5)]
    assert routing.crossings("VA", 4.0, 5.0, 0.0, 10.0) == []
    assert routing.crossings("VDD", 11.0, 12.0, 0.0, 10.0) == []


def test_strap_crosses_another_track_only_where_it_reaches():
    routing = Router(Script("test"), {(1, "X"): 5.0, (1, "VDD"): 10.0})
    routing.reach[(1, "X")] = [2.0, 4.0]
    assert routing.crosses("VDD", 3.0, 0.0, 10.0, 0.9)
    assert not routing.crosses("VDD", 8.0, 0.0, 10.0, 0.9)
    assert not routing.crosses("X", 3.0, 0.0, 10.0, 0.9)


def test_spans_leave_out_the_holes():
    assert _spans(0.0, 10.0, [(2.5, 4.0), (2.0, 3.0), (9.8, 11.0)]) == [(0.0, 2.0), (4.0, 9.8)]
    assert _spans(0.0, 10.0, [(0.3, 9.7)]) == []


# ----------------------------------------------------------------------
# Drawn by Magic
# ----------------------------------------------------------------------
def test_gds_has_the_cells_and_ports(root, tmp_path, monkeypatch):
    assert shutil.which("magic"), "magic is not on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert main(["--sizes", str(root / SIZES), "--build", str(tmp_path), "miller_opamp"]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "miller_opamp.gds"))
    top = layout.cell("miller_opamp")
    assert top is not None
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert {"input_pair", "load_mirror", "bias_mirror", "output_stage", "nulling",
            "miller_cap"} <= children
    texts = set()
    for layer in (layout.find_layer(69, 5), layout.find_layer(69, 16)):
        if layer is not None:
            texts |= {shape.text.string for shape in top.shapes(layer).each()
                      if shape.is_text()}
    assert set(PORTS) <= texts
