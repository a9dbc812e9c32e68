# ----------------------------------------------------------------------
# test_series_form.py    M13 with poly in series
# ----------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import pytest

from launchsize import amplifier, resistors, sizing
from launchsize.amplifier import AmplifierError
from launchsize.sizing import SizingError
from tests.test_resistors import kit_ohms

ROOT   = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
TABLES = ROOT / "build/tables"
RECORD = ROOT / "build/design/miller_opamp.json"


@pytest.fixture(scope="module")
def inputs():
    return sizing.load_inputs(DESIGN)


@pytest.fixture(scope="module")
def tables(inputs):
    return sizing.load_corner_tables(TABLES, inputs)


@pytest.fixture(scope="module")
def sizes():
    record = json.loads(RECORD.read_text())
    return sizing.sizes_of(sizing.Choice(**record["choice"]))


@pytest.fixture(scope="module")
def tt(inputs):
    return next(point for point in inputs.corners if point.name == "tt")


# ----------------------------------------------------------------------
# Spread of Rz gm6
# ----------------------------------------------------------------------
def test_spread_target_at_its_edge():
    assert sizing.meets_spread(1.299) is True
    assert sizing.meets_spread(1.301) is False


@pytest.mark.parametrize("values", [[4.0, 5.2, 4.4], [4.4, 5.2, 4.0], [5.2, 4.0], [4.0, 5.2]])
def test_spread_is_greatest_over_least(values):
    assert sizing.spread(values) == 1.3


@pytest.mark.parametrize("values", [[], [4.0, 0.0], [4.0, -1.0], [4.0, math.nan]],
                         ids=["empty", "zero", "negative", "nan"])
def test_spread_refuses(values):
    with pytest.raises(SizingError, match="no spread"):
        sizing.spread(values)


# ----------------------------------------------------------------------
# Rz of the chosen network at tt
# ----------------------------------------------------------------------
def test_rz_by_hand_at_tt(inputs, tables, sizes, tt):
    found = tables["tt"]
    op = amplifier.operating_point(sizes, found, tt, sizes.vcm, inputs.ibias)
    va, vc, vdd = op.nodes["VA"], op.nodes["VC"], tt.vdd

    # M8 from VC, M13 from VDD with its source on VA and body on VSS
    gds8 = sizes["M8"].w * found["p"].triode(sizes["M8"].l, va - vc, 0.0)
    channel = sizes["M13"].w * found["n"].triode(sizes["M13"].l, vdd - va, va)
    ohms = found["poly"].resistance(sizes.poly, tt)
    branch = 1 / (1 / channel + ohms)
    rz = 1 / (gds8 + branch)

    prediction = sizing.predict(sizes, found, tt, inputs)
    assert prediction.error == ""
    assert rz == pytest.approx(1e3 * prediction.figures["rz_kohm"], rel=0.02)
    assert ohms == pytest.approx(kit_ohms(sizes.poly), rel=0.01)


# ----------------------------------------------------------------------
# Series form without its poly
# ----------------------------------------------------------------------
def test_design_without_the_resistor_table_fails(tmp_path, inputs):
    assert inputs.nulling["form"] == "series"
    for path in TABLES.glob("*.npz"):
        (tmp_path / path.name).symlink_to(path)

    with pytest.raises(SizingError, match=resistors.NAME):
        sizing.load_corner_tables(tmp_path, inputs)


def test_operating_point_without_a_length_of_poly_fails(inputs, tables, sizes, tt):
    short = dataclasses.replace(sizes, poly=None)
    with pytest.raises(AmplifierError, match="the series form has no length of poly"):
        amplifier.operating_point(short, tables["tt"], tt, sizes.vcm, inputs.ibias)


def test_operating_point_without_the_poly_table_fails(inputs, tables, sizes, tt):
    mos = {name: table for name, table in tables["tt"].items() if name != "poly"}
    with pytest.raises(AmplifierError, match="no table of the poly resistor"):
        amplifier.operating_point(sizes, mos, tt, sizes.vcm, inputs.ibias)
