# ----------------------------------------------------------------------
# test_sizing_checks.py    step windows, Cc floor, replica bound, misses, exit status
# ----------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import pytest

from conftest import absolute_wiring

from launchsize import amplifier, sizing
from launchsize.__main__ import main
from launchsize.schematic import FORMS, load_sizes
from launchsize.sizing import Prediction, SizingError, Target
from tests.test_sizing import _bisect, _vgs_carrying, steps_to_five

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
LIMITS = ROOT / "signoff/opamp.limits.toml"
TABLES = ROOT / "build/tables"

# The mirror unit of M12 and M5 (W, L in um), written out so that a change
# in the engine's own shows
UNIT = (8.0, 2.0)

# Each window is compared at the point where step 4 (locked corners and
# crossings) or step 5 (locked corners) finds it least, so where its check
# binds
BELOW_CORNER = "ss_cold_114"
ABOVE_CORNER = "tt_cold"

# Step 5's VGS1 comes from a gm/ID look-up and the hand figure from the
# table's current, which differ by about 1 mV; step 4 and the hand figure
# both solve the table's current
WINDOW_TOLERANCE_MV = 2.0


@pytest.fixture(scope="module")
def inputs():
    return sizing.load_inputs(DESIGN)


@pytest.fixture(scope="module")
def corner_tables(inputs):
    return sizing.load_corner_tables(TABLES, inputs)


@pytest.fixture(scope="module")
def steps(inputs, corner_tables):
    lines = []
    found = steps_to_five(sizing.Engine(inputs, corner_tables, log=lines.append))
    found["lines"] = lines
    return found


def _line(lines, prefix):
    found = [line for line in lines if line.startswith(prefix)]
    assert len(found) == 1, f"no line or more than one starts with {prefix!r}"
    return found[0]


# ----------------------------------------------------------------------
# Input window of steps 4 and 5 against hand calculations
# ----------------------------------------------------------------------
def _pair_vgs(steps, inputs, table):
    """VGS1 at the step's bias, the first guess of VDS and VSB."""
    id1 = steps["n5"] * inputs.ibias / 2
    return _vgs_carrying(table, steps["l1"], steps["w1"], id1, sizing.VDS_PAIR, sizing.VSB_PAIR)


def _pair_vgs_at_its_source(table, l1, w1, id1, vcm):
    """VGS1 at which M1 carries id1 with its source at VCM - VGS1 (VSB) and its
    drain VDS_PAIR above, by bisection on the table's own current."""
    def carried(vgs):
        return w1 * table.current(l1, vgs, sizing.VDS_PAIR, vcm - vgs)

    return _bisect(carried, 0.02, vcm - 0.01, id1, f"L {l1:g}, W {w1:g} at VCM {vcm:g} V")


def window_below(steps, inputs, corner_tables, name, vcm=None, pair=None):
    """VCM - VGS1 - VDSsat5 in mV, with M5 a multiple of the unit biased by
    IBIAS through M12, its drain at the tail; pair is (l1, w1 in um, n5)."""
    vcm = inputs.vcm if vcm is None else vcm
    l1, w1, n5 = pair or (steps["l1"], steps["w1"], steps["n5"])
    n = corner_tables[name]["n"]
    vgs1 = _pair_vgs_at_its_source(n, l1, w1, n5 * inputs.ibias / 2, vcm)
    width, length = UNIT
    vbias = _vgs_carrying(n, length, width, inputs.ibias, 0.0, 0.0, diode=True)
    vdsat5 = n.at_vgs(length, vbias, vcm - vgs1, 0.0).vdsat
    assert 0.05 < vdsat5 < 0.3
    return (vcm - vgs1 - vdsat5) * 1e3


def window_above(steps, inputs, corner_tables, name):
    """VDS1 - VDSsat1 in mV, with VDS1 = VDD - VSG3 - (VCM - VGS1)."""
    corner = next(c for c in inputs.corners if c.name == name)
    n, p = corner_tables[name]["n"], corner_tables[name]["p"]
    id1 = steps["n5"] * inputs.ibias / 2
    vgs1 = _pair_vgs(steps, inputs, n)
    vsg3 = _vgs_carrying(p, steps["l3"], steps["w3"], id1, 0.0, 0.0, diode=True)
    tail = inputs.vcm - vgs1
    vds1 = corner.vdd - vsg3 - tail
    vdsat1 = n.at_vgs(steps["l1"], vgs1, vds1, tail).vdsat
    assert 0.02 < vdsat1 < vds1
    return (vds1 - vdsat1) * 1e3


@pytest.mark.parametrize("step, side, corner, hand", [
    ("step4", "below", BELOW_CORNER, window_below),
    ("step5", "above", ABOVE_CORNER, window_above),
])
def test_window_against_hand_calculation(steps, inputs, corner_tables, step, side, corner, hand):
    engine = getattr(steps["engine"], step)
    points = inputs.corners + (inputs.crossings if step == "step4" else ())
    assert set(engine) == {c.name for c in points}
    value = hand(steps, inputs, corner_tables, corner)
    assert engine[corner] == pytest.approx(value, abs=WINDOW_TOLERANCE_MV), (
        f"{step} window {side} VCM at {corner} is {engine[corner]:.1f} mV in the engine, "
        f"{value:.1f} mV by hand")

    # The printed least is the kept one
    line = _line(steps["lines"], f"size: step {step[-1]} ")
    match = re.search(rf"window {side} VCM (\S+) \((\w+)\) to (\S+) \((\w+)\) mV", line)
    assert match, line
    least = min(engine, key=engine.get)
    assert match[2] == least
    assert float(match[1]) == pytest.approx(engine[least], abs=0.5)


def test_window_hand_calculations_tell_a_swapped_term(steps, inputs, corner_tables):
    # The terms that a swapped sign or a factor of 2 would move, against
    # the tolerance
    n = corner_tables[BELOW_CORNER]["n"]
    width, length = UNIT
    vbias = _vgs_carrying(n, length, width, inputs.ibias, 0.0, 0.0, diode=True)
    vdsat5 = n.at_vgs(length, vbias, 0.3, 0.0).vdsat * 1e3
    assert vdsat5 > 10 * WINDOW_TOLERANCE_MV
    below = window_below(steps, inputs, corner_tables, BELOW_CORNER)
    above = window_above(steps, inputs, corner_tables, ABOVE_CORNER)
    assert below > 10 * WINDOW_TOLERANCE_MV and above > 10 * WINDOW_TOLERANCE_MV


def test_window_at_a_corner_without_tables_fails(steps, inputs, corner_tables):
    for name, hand in ((BELOW_CORNER, window_below), (ABOVE_CORNER, window_above)):
        others = {point: tables for point, tables in corner_tables.items() if point != name}
        with pytest.raises(KeyError):
            hand(steps, inputs, others, name)


def test_step4_names_a_missing_table(inputs, corner_tables):
    others = {name: tables for name, tables in corner_tables.items() if name != BELOW_CORNER}
    engine = sizing.Engine(inputs, others, log=lambda line: None)
    side = engine.step_cc()
    n5 = engine.step_tail(side)
    with pytest.raises(SizingError, match=f"no table of nfet_01v8_lvt at {BELOW_CORNER}"):
        engine.step_pair(n5, engine.step_gm1(side))


def test_step5_names_a_missing_table(steps, inputs, corner_tables):
    others = {name: tables for name, tables in corner_tables.items() if name != ABOVE_CORNER}
    engine = sizing.Engine(inputs, others, log=lambda line: None)
    with pytest.raises(SizingError, match=f"no table of nfet_01v8_lvt at {ABOVE_CORNER}"):
        engine.step_mirror(steps["n5"], steps["l1"], steps["w1"])


# ----------------------------------------------------------------------
# Step 1: the Cc floor of 0.22 CL
# ----------------------------------------------------------------------
def test_step1_prints_the_floor_of_cl(steps, inputs):
    # 0.22 of CL = 2 pF
    assert inputs.cl == pytest.approx(2e-12)
    line = _line(steps["lines"], "size: step 1 ")
    match = re.search(r"\(0\.22 CL (\S+) pF,", line)
    assert match, line
    assert float(match[1]) == pytest.approx(0.44, abs=0.005)


def test_step1_takes_the_floor_when_noise_asks_less(inputs, corner_tables):
    # A noise target of 1 uV/rtHz asks almost no gm1, so CL alone sets Cc
    lines = []
    engine = sizing.Engine(inputs, corner_tables, log=lines.append)
    engine.targets = tuple(dataclasses.replace(target, bound=1000.0)
                           if target.figure == "noise_nv" else target
                           for target in engine.targets)
    side = engine.step_cc()
    floor = 0.22 * inputs.cl
    match = re.search(r"thermal noise wants gm1 (\S+) uS", _line(lines, "size: step 1 "))
    assert float(match[1]) * 1e-6 / (2 * math.pi * 21e6) < floor / 10
    assert amplifier.mim_capacitance(side, "nom") >= floor
    assert amplifier.mim_capacitance(side - 1, "nom") < floor


# ----------------------------------------------------------------------
# Replica form: the share of M17's current left to M16
# ----------------------------------------------------------------------
# M17 sinks half a mirror unit, IBIAS / 2, and M16 must keep at least 0.2
# of it, so M15 may carry up to 0.8 of it: W15 = 0.8 (IBIAS / 2) W3 / ID1
SINK = 0.5
LEAST = 0.2


def _replica_choice(n5, w3, w15):
    return sizing.Choice(cc_side=30, n5=n5, n7=15, l1=0.5, w1=18, l3=2.0, w3=w3, l6=1.0, w6=15,
                         l8=0.5, w8=8, w10=8, l13=0.35, w13=5, vcm_mv=850, form="replica", w14=8,
                         w15=w15)


@pytest.mark.parametrize("n5, w3", [(5, 5), (4, 3)])
def test_replica_width_just_inside_and_outside_the_bound(n5, w3):
    width3 = w3 * sizing.STEPS["w3"]
    bound = SINK * (1 - LEAST) * width3 / (n5 / 2)
    step = sizing.STEPS["w15"]
    inside = math.floor(bound / step)
    assert inside * step < bound < (inside + 1) * step, "the bound sits on the grid"

    sizes = sizing.sizes_of(_replica_choice(n5, w3, inside))
    assert (sizes["M17"].w, sizes["M17"].l) == (SINK * UNIT[0], UNIT[1])
    assert sizes["M15"].w == pytest.approx(inside * step)
    share16 = SINK - inside * step / width3 * n5 / 2
    assert share16 >= LEAST * SINK
    w6 = 15 * sizing.STEPS["w6"]
    assert sizes["M16"].w == pytest.approx(w6 * share16 / 15, abs=0.01)

    with pytest.raises(SizingError, match="leaves M16 too little"):
        sizing.sizes_of(_replica_choice(n5, w3, inside + 1))


def test_replica_record_is_read_by_the_netlist_writer(inputs, tmp_path):
    # The record as size() writes it, without figures
    choice = _replica_choice(5, 5, 3)
    predictions = {point.name: Prediction(point, error="not predicted")
                   for point in inputs.corners}
    path, _ = sizing.write(tmp_path, choice, inputs, predictions, [], 0.0, name="replica")
    sizes = load_sizes(path)
    assert sizes.form == "replica"
    assert set(sizes.devices) == set(FORMS["replica"])
    expected = sizing.sizes_of(choice)
    for name, device in sizes.devices.items():
        assert (device.w, device.l, device.fingers) == (
            expected[name].w, expected[name].l, expected[name].fingers), name
        assert device.fingers >= 1, name


# ----------------------------------------------------------------------
# Printed point table and miss lines
# ----------------------------------------------------------------------
RECORD = {
    "nulling": {"form": "vdd"},
    "score": 0.5,
    "devices": {"M1": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 72.0, "l": 0.5,
                       "fingers": 4, "id_ua": 25.0}},
    "cc": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 30.0, "l": 30.0, "c_pf": 1.7625},
    "currents_ua": {"reference": 10.0, "tail": 50.0, "second_stage": 150.0, "chain": 10.0},
    "vcm_v": 0.83,
}
FIGURES = dict(gain_db=62.5, ugf_mhz=23.5, pm_deg=65.5, noise_nv=15.5, idd_ua=235.5,
               slew_vus=18.5, offset_mv=1.25, cc_pf=1.875, rz_gm6=3.25, share13=0.75,
               margin9_mv=95.0, window_low_mv=165.0, window_high_mv=290.0)
REASON = "nvt candidate: VGS = 1.3 is outside the table"


def _point(name, figures=None, error=""):
    prediction = Prediction(amplifier.Condition(name, "tt", 27.0, 1.2), error=error)
    prediction.figures.update(figures or {})
    return prediction


def _row(lines, name):
    found = [line for line in lines if line.split()[1:2] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_report_prints_figures_and_the_error_of_one_point():
    predictions = {"tt": _point("tt", FIGURES, REASON),
                   "ss_hot": _point("ss_hot", error="the input pair has no operating point")}
    lines = sizing.report(RECORD, predictions, ["tt", "ss_hot"])

    row = _row(lines, "tt")
    cells, _, reason = row.partition("  (")
    assert reason == REASON + ")"
    words = cells.split()
    assert words[:3] == ["size:", "tt", "locked"]
    values = [float(word) for word in words[3:]]
    assert values == pytest.approx([FIGURES[figure] for figure, _, _, _ in sizing.REPORTED],
                                   rel=0.01)

    # A point without figures shows its reason alone
    assert _row(lines, "ss_hot").split(None, 3)[3] == "the input pair has no operating point"
    assert "size: VCM 0.83 V, chosen by the search on its grid of 10 mV" in lines


PM = Target("pm_deg", 64.0, "min", ("tt",), "phase_margin")


@pytest.mark.parametrize("value, error, crossing, expected", [
    (None, "the input pair has no operating point", False,
     "size: predicted miss: pm_deg at tt is no figure, target min 64 "
     "(the input pair has no operating point)"),
    (math.nan, "", False, "size: predicted miss: pm_deg at tt is no figure, target min 64"),
    (math.inf, "", True, "size: crossing miss: pm_deg at tt is no figure, target min 64"),
    (60.5, "", True, "size: crossing miss: pm_deg at tt is 60.5, target min 64"),
    (63.25, REASON, False, f"size: predicted miss: pm_deg at tt is 63.25, target min 64 ({REASON})"),
])
def test_miss_line_with_and_without_a_figure(value, error, crossing, expected):
    assert sizing.miss_line(PM, "tt", value, error, crossing) == expected


# ----------------------------------------------------------------------
# Exit status of a refused design
# ----------------------------------------------------------------------
def _design_copy(folder, **changes):
    text = absolute_wiring(re.sub(r"^limits\s*=.*$", f'limits   = "{LIMITS}"', DESIGN.read_text(),
                                  flags=re.M))
    for key, value in changes.items():
        # The first is that of [inputs]; vcm_v is also in [squarelaw.bias]
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", text, count=1, flags=re.M)
        assert count == 1, key
    path = folder / "opamp.toml"
    path.write_text(text)
    return path


def test_size_exits_2_when_step4_refuses(tmp_path, capsys):
    # At VCM 0.70 V no pair of the grid leaves 100 mV below it
    design = _design_copy(tmp_path, vcm_v=0.70)
    out = tmp_path / "design"
    status = main(["size", str(design), "--tables", str(TABLES), "--out", str(out),
                   "--jobs", "1"])
    error = capsys.readouterr().err
    assert status == 2
    assert error.strip() == ("size: step 4: VCM 0.7 V leaves 22.2 mV below it at ss_cold_114 "
                             "with M1, M2 at 72/0.5 um, the best of the grid, under the input "
                             "window of 100 mV; no length of the grid gives gm1, the noise and "
                             "the window at every locked corner and crossing")
    assert not (out / "miller_opamp.json").exists()
