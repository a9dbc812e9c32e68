# ----------------------------------------------------------------------
# test_miller_cap.py    Miller capacitor cell
# ----------------------------------------------------------------------
import json
import os
import shutil

import klayout.db as db
import pytest

from launchsize.design import load_design
from launchsize.layout.__main__ import main
from launchsize.layout.capacitor import MODEL, miller_cap, units

PROTOTYPE = "tests/cases/third_prototype.json"
CAPM      = (89, 44)


@pytest.fixture
def sized(root, tmp_path):
    def write(width, length):
        data = json.loads((root / PROTOTYPE).read_text())
        data["cc"].update(w=width, l=length)
        path = tmp_path / "miller_opamp.json"
        path.write_text(json.dumps(data))
        return path
    return write


# ----------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------
@pytest.mark.parametrize("width, length, split", [
    (40.0, 40.0, (4, 20.0, 20.0)),
    (30.0, 30.0, (1, 30.0, 30.0)),
    (30.005, 30.0, (2, 21.25, 21.18)),
    (40.0, 20.0, (2, 20.0, 20.0)),
    (20.0, 40.0, (2, 20.0, 20.0)),
    (50.0, 20.0, (2, 25.0, 20.0)),
    (20.0, 50.0, (2, 20.0, 25.0)),
])
def test_split(width, length, split):
    count, unit_w, unit_l = units(width, length)
    assert (count, unit_w, unit_l) == split
    assert count * unit_w * unit_l == pytest.approx(width * length, abs=1e-9)


@pytest.mark.parametrize("width, length", [(0.0, 40.0), (40.0, -1.0)])
def test_non_positive_size_refused(width, length):
    with pytest.raises(ValueError, match="not a positive size"):
        units(width, length)


def test_size_with_no_equal_split_refused():
    # 6001 steps is 17 x 353, so no plate of 30 um or less tiles the square
    with pytest.raises(ValueError, match="does not split"):
        units(30.005, 30.005)


# ----------------------------------------------------------------------
# Netlist and script
# ----------------------------------------------------------------------
def test_netlist_lines(sized):
    drawn = miller_cap(load_design(sized(40.0, 40.0)))
    assert drawn.ports == ["VZ", "OUT"]
    assert drawn.instances == [f"XCC{number} VZ OUT {MODEL} W=20 L=20"
                               for number in range(1, 5)]


def test_script_uses_the_generator_and_labels_the_ports(sized):
    lines = miller_cap(load_design(sized(40.0, 40.0))).script.text().splitlines()
    assert f"sky130::{MODEL}_draw $parameters" in lines
    assert sum(line.startswith("getcell mim_unit_20_20 ") for line in lines) == 4
    assert "label VZ c metal4" in lines
    assert "label OUT c metal3" in lines
    assert lines.count("port make") == 2


# ----------------------------------------------------------------------
# Plate area in the GDS
# ----------------------------------------------------------------------
def test_capm_area_matches_the_record(sized, tmp_path, monkeypatch):
    assert shutil.which("magic"), "magic is not on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = sized(40.0, 40.0)
    assert main(["--sizes", str(path), "--build", str(tmp_path / "build"), "miller_cap"]) == 0
    gds = tmp_path / "build" / "gds" / "miller_cap.gds"
    assert gds.is_file(), f"layout wrote no {gds}"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("miller_cap")
    plates = db.Region(top.begin_shapes_rec(layout.layer(*CAPM))).merged()
    assert plates.count() == 4
    area = plates.area() * layout.dbu ** 2
    assert area == pytest.approx(40.0 * 40.0, rel=1e-3)
