# ----------------------------------------------------------------------
# test_resistors.py    poly resistor table
# ----------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import pytest

from launchsize import resistors, simulate
from launchsize.tables import TableError

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
TT     = simulate.condition("tt", "tt", 27, 1.2)


def kit_ohms(length, temp=27.0):
    """res_high_po_0p35 of the kit's combined model at tt, nominal R, by hand
    (continuous/models_resistors.spice): a head of 345.83 ohm/sq over
    weff + 0.1558 um and a body of 325 ohm/sq over leff/weff, with weff =
    0.35 - 0.001 - 0.0672 (0.69 - 0.35) um, leff = l + 0.247 um and the body's
    tc1 0.514e-3 and tc2 0.122e-5 about 30 C."""
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    heat = 1 + 0.514e-3 * (temp - 30) + 0.122e-5 * (temp - 30) ** 2
    return 345.8312 / (weff + 0.1558) + 325 * (length + 0.247) / weff * heat


@pytest.fixture(scope="module")
def table():
    return resistors.load(TABLES, "sky130")


def garbled(tmp_path, change):
    """Copy of the built table with one part changed by change(content)."""
    content = json.loads((TABLES / resistors.FILE).read_text())
    change(content)
    (tmp_path / resistors.FILE).write_text(json.dumps(content))
    return tmp_path


# ----------------------------------------------------------------------
# Built table
# ----------------------------------------------------------------------
@pytest.mark.parametrize("length", [0.5, 9.08])
def test_resistance_against_the_kit_model(table, length):
    assert table.resistance(length, TT) == pytest.approx(kit_ohms(length), rel=0.01)


@pytest.mark.parametrize("length, condition", [
    (0.5, simulate.condition("hot", "tt", 130, 1.2)),
    (0.5, simulate.condition("fs", "fs", 27, 1.2)),
    (0.0, TT),
    (math.nan, TT),
], ids=["130C", "not_swept", "zero_length", "nan_length"])
def test_points_off_the_table_fail(table, length, condition):
    with pytest.raises(TableError):
        table.resistance(length, condition)


# ----------------------------------------------------------------------
# Files that do not load
# ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        resistors.load(tmp_path, "sky130")


def test_file_that_is_not_json_fails(tmp_path):
    (tmp_path / resistors.FILE).write_text("sweeps: tt/nom\n")
    with pytest.raises(TableError, match="garbled"):
        resistors.load(tmp_path, "sky130")


def test_file_without_sweeps_fails(tmp_path):
    folder = garbled(tmp_path, lambda content: content.pop("sweeps"))
    with pytest.raises(TableError, match="garbled"):
        resistors.load(folder, "sky130")


def test_temperatures_that_do_not_rise_fail(tmp_path):
    def swap(content):
        temps = content["sweeps"]["tt/nom"]["temps"]
        temps[3], temps[4] = temps[4], temps[3]

    with pytest.raises(TableError, match="tt/nom is garbled"):
        resistors.load(garbled(tmp_path, swap), "sky130")


def test_negative_resistance_fails(tmp_path):
    def negate(content):
        ohms = content["sweeps"]["tt/nom"]["ohms"][1]
        ohms[10] = -ohms[10]

    with pytest.raises(TableError, match="tt/nom is garbled"):
        resistors.load(garbled(tmp_path, negate), "sky130")


# ----------------------------------------------------------------------
# One sweep by ngspice
# ----------------------------------------------------------------------
def test_one_sweep(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    resistors.build("sky130", [("tt", "nom")], tmp_path, jobs=1)
    table = resistors.load(tmp_path, "sky130")
    assert table.resistance(0.5, TT) == pytest.approx(kit_ohms(0.5), rel=0.01)

    ohms = [table.resistance(0.5, simulate.condition("tt", "tt", temp, 1.2))
            for temp in (-40, 0, 27, 85, 125)]
    assert all(low < high for low, high in zip(ohms, ohms[1:]))


# ----------------------------------------------------------------------
# Unknown kit
# ----------------------------------------------------------------------
def test_unknown_kit_fails_to_build(tmp_path):
    with pytest.raises(TableError, match="nokit"):
        resistors.build("nokit", [("tt", "nom")], tmp_path, jobs=1)


def test_unknown_kit_fails_to_load():
    with pytest.raises(TableError, match="nokit"):
        resistors.load(TABLES, "nokit")
