# ----------------------------------------------------------------------
# test_sizing.py    gm/ID sizing engine: bounds, worst picks, refusals,
#                   offset and noise against hand calculations
# ----------------------------------------------------------------------
import csv
import json
import math
import os
import re
from pathlib import Path

import pytest

from conftest import absolute_wiring

from launchsize import amplifier, sizing
from launchsize.amplifier import Transistor
from launchsize.schematic import load_sizes
from launchsize.sizing import Prediction, SizingError, Target

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
LIMITS = ROOT / "signoff/opamp.limits.toml"
TABLES = ROOT / "build/tables"
RECORD = ROOT / "build/design/miller_opamp.json"
PREDICTED = ROOT / "build/design/predicted.csv"

# Kit threshold matching constants in mV um (sky130 models_global.spice,
# sw_mm_vth0 of each device), written out here so that a swap shows
A_N, A_P = 5.456, 10.89
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def inputs():
    return sizing.load_inputs(DESIGN)


@pytest.fixture(scope="module")
def corner_tables(inputs):
    return sizing.load_corner_tables(TABLES, inputs)


def _prediction(name, **figures):
    prediction = Prediction(amplifier.Condition(name, "tt", 27.0, 1.2))
    prediction.figures.update(figures)
    return prediction


# ----------------------------------------------------------------------
# Bounds just past each limit, in both directions
# ----------------------------------------------------------------------
@pytest.mark.parametrize("figure, below, above", [
    ("window_low_mv", 99.0, 101.0),
    ("window_high_mv", 99.0, 101.0),
    ("headroom4_mv", 49.0, 51.0),
    ("margin9_mv", 49.0, 51.0),
])
def test_bound_just_past_each_side(inputs, figure, below, above):
    target = next(t for t in sizing.targets(inputs) if t.figure == figure)
    name = target.points[-1]
    assert target.side == "min"

    def predictions(value):
        found = {point: _prediction(point, **{figure: above}) for point in target.points}
        found[name] = _prediction(name, **{figure: value})
        return found

    missed = sizing.misses([target], predictions(below))
    held = sizing.misses([target], predictions(above))
    assert [(t.figure, point) for t, point, _ in missed] == [(figure, name)]
    assert held == []


def test_bounds_come_from_the_limits_and_margins(inputs):
    bounds = {t.figure: t.bound for t in sizing.targets(inputs)}
    # UGF 5% over 20 MHz, 61 dB, 60 deg with 0.5 deg of margin and 0.5 deg
    # of model error against the extracted netlist, 22 nV/rtHz, 1.7 mV, 250 uA
    assert bounds["ugf_mhz"] == pytest.approx(21.0)
    assert bounds["gain_db"] == pytest.approx(61.0)
    assert bounds["pm_deg"] == pytest.approx(61.0)
    assert bounds["noise_nv"] == pytest.approx(22.0)
    assert bounds["offset_mv"] == pytest.approx(1.7)
    assert bounds["idd_ua"] == pytest.approx(250.0)
    assert bounds["window_low_mv"] == bounds["window_high_mv"] == pytest.approx(100.0)
    assert bounds["headroom4_mv"] == bounds["margin9_mv"] == pytest.approx(50.0)


def test_max_bound_just_past_each_side(inputs):
    target = next(t for t in sizing.targets(inputs) if t.figure == "idd_ua")
    assert sizing.misses([target], {n: _prediction(n, idd_ua=250.1) for n in target.points})
    assert not sizing.misses([target], {n: _prediction(n, idd_ua=249.9) for n in target.points})


def test_headroom_and_margin9_points_follow_the_design_file(inputs):
    points = {t.figure: t.points for t in sizing.targets(inputs)}
    assert points["headroom4_mv"] == ("ff_hot_114_low",)
    assert set(points["margin9_mv"]) == {"tt", "tt_hot", "ss_hot"}
    # The gain at the locked corners and at [search] gain_points
    assert points["gain_db"] == tuple(c.name for c in inputs.corners) + ("ff_hot_114_low",)


# ----------------------------------------------------------------------
# Worst picks with unequal values in both orders
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values", [(60.5, 62.0), (62.0, 60.5)])
def test_worst_point_in_both_orders(values):
    target = Target("gain_db", 61.0, "min", ("a", "b"), "dc_gain")
    predictions = {"a": _prediction("a", gain_db=values[0]),
                   "b": _prediction("b", gain_db=values[1])}
    least, figure, name = sizing.worst([target], predictions)
    expected = "a" if values[0] < values[1] else "b"
    assert (figure, name) == ("gain_db", expected)
    assert least == pytest.approx((min(values) - 61.0) / sizing.SCALES["gain_db"])


@pytest.mark.parametrize("values", [(23.0, 20.0), (20.0, 23.0)])
def test_worst_of_a_max_bound_in_both_orders(values):
    target = Target("noise_nv", 22.0, "max", ("a", "b"), "input_noise")
    predictions = {"a": _prediction("a", noise_nv=values[0]),
                   "b": _prediction("b", noise_nv=values[1])}
    _, _, name = sizing.worst([target], predictions)
    assert name == ("a" if values[0] > values[1] else "b")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_spread_names_least_and_greatest_in_both_orders(order):
    values = dict(zip(order, (1.0, 2.0)))
    text = sizing._spread(values)
    assert text == f"1 ({order[0]}) to 2 ({order[1]})"


def test_a_point_without_figures_is_the_worst():
    target = Target("gain_db", 61.0, "min", ("a", "b"), "dc_gain")
    broken = _prediction("b")
    broken.error = "no operating point"
    predictions = {"a": _prediction("a", gain_db=70.0), "b": broken}
    assert sizing.worst([target], predictions)[2] == "b"
    assert [point for _, point, _ in sizing.misses([target], predictions)] == ["b"]


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def _design_copy(tmp_path, limits_text=None, limits=None, drop=None, extra=""):
    text = DESIGN.read_text() + extra
    if limits_text is not None:
        limits = tmp_path / "limits.toml"
        limits.write_text(limits_text)
    limits = limits or LIMITS
    text = absolute_wiring(re.sub(r'^limits\s*=.*$', f'limits   = "{limits}"', text, flags=re.M))
    if drop:
        text = re.sub(rf'^{drop}\s*=.*$', "", text, flags=re.M)
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    return path


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="No such file|not found|cannot"):
        sizing.load_inputs(_design_copy(tmp_path, limits=tmp_path / "none.toml"))


def test_garbled_limits_file_is_refused(tmp_path):
    with pytest.raises(SizingError):
        sizing.load_inputs(_design_copy(tmp_path, limits_text="kit = \"sky130\"\n[[corner]\n"))


def test_limits_without_corners_is_refused(tmp_path):
    text = re.sub(r"\[\[corner\]\].*?(?=\n# ---|\n\[\[spec)", "", LIMITS.read_text(), flags=re.S)
    assert "[[corner]]" not in text
    with pytest.raises(SizingError, match="no \\[\\[corner\\]\\]"):
        sizing.load_inputs(_design_copy(tmp_path, limits_text=text))


def test_unknown_kit_is_refused(tmp_path):
    text = LIMITS.read_text().replace('kit  = "sky130"', 'kit  = "nokit"')
    assert "nokit" in text
    with pytest.raises(SizingError, match="nokit"):
        sizing.load_inputs(_design_copy(tmp_path, limits_text=text))


def test_missing_margin_is_refused(tmp_path):
    with pytest.raises(SizingError, match="lacks pm_deg"):
        sizing.load_inputs(_design_copy(tmp_path, drop="pm_deg"))


def test_missing_tables_are_refused(inputs, tmp_path):
    with pytest.raises(SizingError, match="nfet_01v8_lvt"):
        sizing.load_corner_tables(tmp_path, inputs)


def test_garbled_table_is_refused(inputs, tmp_path):
    for source in TABLES.glob("*.npz"):
        (tmp_path / source.name).write_bytes(source.read_bytes())
    victim = sorted(tmp_path.glob("pfet_01v8_lvt_*.npz"))[0]
    victim.write_bytes(b"not a table")
    with pytest.raises(SizingError, match=victim.stem.split("_", 3)[-1] + "|garbled|pfet"):
        sizing.load_corner_tables(tmp_path, inputs)


# ----------------------------------------------------------------------
# Offset and noise against hand calculations
# ----------------------------------------------------------------------
class _Bias:
    def __init__(self, device, gm, point=None, vds=0.3, vsb=0.0):
        self.device, self.gm, self.point, self.vds, self.vsb = device, gm, point, vds, vsb

    @property
    def w(self):
        return self.device.w


class _Op:
    def __init__(self, devices):
        self.devices = devices


def test_offset_against_hand_calculation():
    m1 = Transistor("M1", 32.0, 1.5, 4)
    m3 = Transistor("M3", 144.0, 2.0, 4)
    op = _Op({"M1": _Bias(m1, 500e-6), "M3": _Bias(m3, 250e-6)})
    # sqrt(2) sqrt((5.456/sqrt(48))^2 + (0.5 10.89/sqrt(288))^2) = 1.2026 mV
    pair = A_N / math.sqrt(32.0 * 1.5)
    mirror = 0.5 * A_P / math.sqrt(144.0 * 2.0)
    hand = math.sqrt(2.0) * math.sqrt(pair**2 + mirror**2)
    assert hand == pytest.approx(1.2026, abs=1e-3)
    assert sizing.offset_sigma(op) * 1e3 == pytest.approx(hand, rel=1e-3)


def test_noise_against_hand_calculation(corner_tables):
    tables = corner_tables["tt"]
    l1, w1, gm_id1 = 1.5, 32.0, 18.0
    l3, w3, gm_id3 = 2.0, 144.0, 9.0
    p1 = tables["n"].lookup(l1, gm_id1, 0.4, 0.2)
    p3 = tables["p"].lookup(l3, gm_id3, 0.6, 0.0)
    gm1, gm3 = p1.gm * w1, p3.gm * w3
    # Thermal factor of each device from the tables: S gm / 4kT
    four_kt = 4 * BOLTZMANN * 300.15
    gamma1 = p1.thermal_100k * p1.gm / four_kt
    gamma3 = p3.thermal_100k * p3.gm / four_kt
    assert 0.5 < gamma1 < 3 and 0.5 < gamma3 < 3
    hand = 2 * (four_kt * gamma1 / gm1 + p1.flicker_100k / w1) \
        + 2 * (gm3 / gm1) ** 2 * (four_kt * gamma3 / gm3 + p3.flicker_100k / w3)
    op = _Op({"M1": _Bias(Transistor("M1", w1, l1, 4), gm1, p1, 0.4, 0.2),
              "M3": _Bias(Transistor("M3", w3, l3, 4), gm3, p3, 0.6, 0.0)})
    assert sizing.noise_density(op, tables) == pytest.approx(math.sqrt(hand), rel=1e-3)


# ----------------------------------------------------------------------
# Search moves
# ----------------------------------------------------------------------
def test_steps_stay_on_the_grid_and_within_bounds():
    choice = sizing.Choice(cc_side=16, n5=2, n7=24, l1=0.5, w1=1, l3=4.0, w3=1, l6=1.0, w6=15,
                           l8=0.35, w8=16, w10=16, l13=0.35, w13=10, vcm_mv=850)
    assert sizing.Engine._step(choice, "cc_side", -1) is None
    assert sizing.Engine._step(choice, "n7", 1) is None
    assert sizing.Engine._step(choice, "l1", -1) is None
    assert sizing.Engine._step(choice, "l3", 1) is None
    assert sizing.Engine._step(choice, "l1", 1).l1 == 0.75
    assert sizing.Engine._step(choice, "n5", 1).n5 == 3


def test_sizes_of_a_choice():
    choice = sizing.Choice(cc_side=31, n5=5, n7=15, l1=1.5, w1=12, l3=3.0, w3=19, l6=1.0, w6=15,
                           l8=0.5, w8=16, w10=16, l13=0.35, w13=10, vcm_mv=850)
    sizes = sizing.sizes_of(choice)
    assert (sizes["M1"].w, sizes["M1"].l, sizes["M1"].fingers) == (48.0, 1.5, 4)
    assert (sizes["M5"].w, sizes["M5"].fingers) == (40.0, 5)
    assert (sizes["M7"].w, sizes["M7"].fingers) == (120.0, 15)
    assert (sizes["M6"].w, sizes["M6"].fingers) == (360.0, 15)
    assert sizes["M11"].w == pytest.approx(24.0) and sizes["M11"].l == 1.0
    assert sizes["M8"].l == sizes["M10"].l == 0.5
    assert sizes.cc_side == 31.0


# ----------------------------------------------------------------------
# The engine's written design (make size)
# ----------------------------------------------------------------------
def test_record_is_read_by_the_netlist_writer():
    sizes = load_sizes(RECORD)
    assert set(sizes.devices) >= {f"M{i}" for i in range(1, 14)}
    data = json.loads(RECORD.read_text())
    assert data["nvt_candidate"]["used"] is False
    assert "generated" in data


def test_predictions_have_every_point_and_column(inputs):
    with PREDICTED.open() as handle:
        rows = list(csv.DictReader(handle))
    names = [row["point"] for row in rows]
    assert names == [p.name for p in inputs.corners + inputs.crossings]
    for row in rows:
        for column in ("gain_db", "gbw_mhz", "pm_deg", "noise_nv", "idd_ua", "slew_vus",
                       "offset_mv", "rz_gm6", "share13", "vb_va_mv", "margin9_mv",
                       "window_low_mv", "window_high_mv", "nvt_rz_gm6", "gm_m1_us", "gm_m13_us"):
            assert row[column] != "", (row["point"], column)
            float(row[column])


def test_strict_exit_status(monkeypatch, capsys):
    target = Target("pm_deg", 64.0, "min", ("tt",), "phase_margin")
    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: (None, {}, [(target, "tt", 60.0)]))

    class Options:
        file, tables, out, jobs = "x", "y", "z", 1
        strict = False

    assert sizing.run(Options) == 0
    Options.strict = True
    assert sizing.run(Options) == 1


def steps_to_five(engine):
    """Steps 1 to 5 chained as Engine._steps chains them, widths in um."""
    side = engine.step_cc()
    n5 = engine.step_tail(side)
    gm1 = engine.step_gm1(side)
    l1, w1 = engine.step_pair(n5, gm1)
    l3, w3 = engine.step_mirror(n5, l1, w1 * sizing.STEPS["w1"])
    return {"engine": engine, "side": side, "n5": n5, "gm1": gm1,
            "l1": l1, "w1": w1 * sizing.STEPS["w1"], "l3": l3, "w3": w3 * sizing.STEPS["w3"]}


def steps_to_six(engine):
    """Steps 1 to 6, widths in um."""
    found = steps_to_five(engine)
    l6, w6, n7 = engine.step_second(found["side"], found["n5"], found["l1"], found["w1"],
                                    found["l3"], found["w3"])
    return found | {"l6": l6, "w6": w6 * sizing.STEPS["w6"], "n7": n7}


def test_steps_one_to_seven_print_a_line_checked_at_the_corners(inputs, corner_tables):
    lines = []
    engine = sizing.Engine(inputs, corner_tables, log=lines.append)
    steps = steps_to_six(engine)
    side, n5 = steps["side"], steps["n5"]
    engine.step_mirrors(n5, steps["n7"])
    assert [line.split(":")[1].strip()[:6] for line in lines] == [f"step {i}" for i in range(1, 8)]
    # Cc at least 0.22 CL, ID5/Cc at its slew target at the highest Cc
    assert amplifier.mim_capacitance(side, "nom") >= 0.22 * inputs.cl
    high = max(amplifier.mim_capacitance(side, c.passives) for c in inputs.corners)
    assert n5 * inputs.ibias / high >= 20e6
    assert set(steps["gm1"]) == {c.name for c in inputs.corners}


@pytest.fixture(scope="module")
def chosen():
    return sizing.Choice(**json.loads(RECORD.read_text())["choice"])


# ----------------------------------------------------------------------
# The engine's forked workers
# ----------------------------------------------------------------------
def _evaluate_once(engine, choice):
    """Stands in for the steps inside the pool: one design at the searched points."""
    return engine.evaluate(choice)


def test_workers_predict_what_the_serial_engine_does(monkeypatch, inputs, corner_tables, chosen):
    serial = sizing.Engine(inputs, corner_tables, log=lambda line: None, jobs=1)
    expected = serial.evaluate(chosen)
    parallel = sizing.Engine(inputs, corner_tables, log=lambda line: None, jobs=2)
    monkeypatch.setattr(sizing.Engine, "_steps", lambda self: _evaluate_once(self, chosen))
    found = parallel.run()
    assert list(found) == list(expected)
    for name in expected:
        assert found[name].figures == expected[name].figures, name


def _die(job):
    os._exit(1)


def test_a_worker_that_dies_leaves_the_search_to_one_process(monkeypatch, inputs,
                                                             corner_tables, chosen):
    # A worker that died once left the pool waiting for ever
    expected = sizing.Engine(inputs, corner_tables, log=lambda line: None).evaluate(chosen)
    lines = []
    engine = sizing.Engine(inputs, corner_tables, log=lines.append, jobs=2)
    monkeypatch.setattr(sizing, "_figures", _die)
    monkeypatch.setattr(sizing.Engine, "_steps", lambda self: _evaluate_once(self, chosen))
    found = engine.run()
    assert [line for line in lines if "worker of the search ended" in line]
    assert engine.designs == 1
    for name in expected:
        assert found[name].figures == expected[name].figures, name


def test_no_more_workers_than_points(monkeypatch, inputs, corner_tables):
    started = []
    real = sizing.ProcessPoolExecutor

    def counting(jobs, **kwargs):
        started.append(jobs)
        return real(jobs, **kwargs)

    engine = sizing.Engine(inputs, corner_tables, log=lambda line: None, jobs=500)
    monkeypatch.setattr(sizing, "ProcessPoolExecutor", counting)
    monkeypatch.setattr(sizing.Engine, "_steps", lambda self: None)
    engine.run()
    assert started == [len(inputs.corners) + len(inputs.crossings)]


# ----------------------------------------------------------------------
# Forms of M13's gate
# ----------------------------------------------------------------------
@pytest.mark.parametrize("counts, expected", [
    ({"vdd": 15, "replica": 16}, "replica"),
    ({"replica": 16, "vdd": 15}, "replica"),
    ({"vdd": 16, "replica": 15}, "vdd"),
    ({"replica": 15, "vdd": 16}, "vdd"),
    ({"replica": 15, "vdd": 15}, "vdd"),
])
def test_pick_takes_the_form_that_holds_more_points(counts, expected):
    assert sizing.pick(counts) == expected


@pytest.mark.parametrize("counts", [{}, {"vdd": 3, "nokit": 4}])
def test_pick_refuses_no_form_or_an_unknown_one(counts):
    with pytest.raises(SizingError, match="no form to pick from"):
        sizing.pick(counts)


def test_held_points_need_every_target_that_names_them():
    target = Target("pm_deg", 64.0, "min", ("tt", "ss_hot"), "phase_margin")
    gain = Target("gain_db", 61.0, "min", ("tt",), "dc_gain")
    predictions = {"tt": _prediction("tt", pm_deg=64.1, gain_db=60.9),
                   "ss_hot": _prediction("ss_hot", pm_deg=64.1, gain_db=50.0)}
    assert sizing.held_points([target, gain], predictions, "vdd") == ["ss_hot"]


def test_a_replica_target_counts_only_in_the_replica_form():
    target = Target("margin15_mv", 50.0, "min", ("tt",), "margin15", form="replica")
    predictions = {"tt": _prediction("tt")}
    assert sizing.held_points([target], predictions, "vdd") == []
    assert sizing.misses([target], predictions, "vdd") == []
    assert sizing.misses([target], predictions, "replica")


def _replica(choice, **changes):
    return choice.with_(form="replica", **changes)


def _operating_point(choice, corner_tables, inputs, name):
    point = {p.name: p for p in inputs.corners + inputs.crossings}[name]
    return amplifier.operating_point(sizing.sizes_of(choice), corner_tables[name], point,
                                     inputs.vcm, inputs.ibias)


def test_replica_gate_above_vdd_is_refused(chosen, corner_tables, inputs):
    # A narrow M14 needs more than VSG6 of gate voltage at tt
    with pytest.raises(amplifier.ReplicaError, match=r"gate of M13 at 1\.\d+ V, above VDD 1\.200"):
        _operating_point(_replica(chosen, w14=4, w15=10, w13=15), corner_tables, inputs, "tt")


def test_replica_mirror_out_of_saturation_is_refused(chosen, corner_tables, inputs):
    with pytest.raises(amplifier.ReplicaError, match="M15 is out of saturation"):
        _operating_point(_replica(chosen, w14=80, w15=5, w13=15), corner_tables, inputs, "tt")


def test_replica_that_starves_m16_is_refused(chosen):
    with pytest.raises(SizingError, match="leaves M16 too little"):
        sizing.sizes_of(_replica(chosen, w14=4, w15=24, w13=15))


def test_replica_holds_vr_at_va_on_cold_silicon(chosen, corner_tables, inputs):
    op = _operating_point(_replica(chosen, w14=120, w15=3, w13=40), corner_tables, inputs,
                          "tt_cold")
    assert abs(op.nodes["VR"] - op.nodes["VA"]) < 0.02
    assert op.nodes["VG13"] < inputs.corners[3].vdd
    assert op.devices["M15"].margin > 0
    # The supply carries what M17 sinks
    assert op.replica_current == pytest.approx(op.devices["M17"].id)
    assert op.devices["M15"].id + op.devices["M16"].id == pytest.approx(op.replica_current,
                                                                        rel=1e-3)


def test_crossing_with_no_table_is_refused(tmp_path):
    extra = '\n[[crossing]]\nname = "tt_warm"\nprocess = "tt"\ntemp = 75\nvdd = 1.2\n'
    inputs = sizing.load_inputs(_design_copy(tmp_path, extra=extra))
    with pytest.raises(SizingError, match="no table at tt, 75 C"):
        sizing.load_corner_tables(TABLES, inputs)


def test_crossing_named_as_a_locked_corner_is_refused(tmp_path):
    extra = '\n[[crossing]]\nname = "tt"\nprocess = "tt"\ntemp = 27\nvdd = 1.14\n'
    with pytest.raises(SizingError, match="names a locked corner or another crossing: tt"):
        sizing.load_inputs(_design_copy(tmp_path, extra=extra))


# ----------------------------------------------------------------------
# Step 6: gm6 over 2.2 gm1 CL/Cc against a hand calculation
# ----------------------------------------------------------------------
# tt_hot has the low MIM capacitance, where CL/Cc is largest (1.24), so
# that a swap of CL and Cc moves the figure most, by (CL/Cc)^2
STEP6_CORNER = "tt_hot"
UGF_TARGET = 21e6           # the 20 MHz row times the 1.05 margin of designs/opamp.toml


@pytest.fixture(scope="module")
def step6(inputs, corner_tables):
    return steps_to_six(sizing.Engine(inputs, corner_tables, log=lambda line: None))


def _bisect(carried, low, high, current, where):
    """VGS between low and high at which carried(VGS) is this current."""
    if not carried(low) < current < carried(high):
        raise ValueError(f"{current * 1e6:g} uA is outside the table at {where}")
    for _ in range(60):
        middle = (low + high) / 2
        if carried(middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _vgs_carrying(table, l, w, current, vds, vsb, diode=False):
    """VGS at which a device of width w carries this current, by bisection
    on the table's own current."""
    def carried(vgs):
        return w * table.current(l, vgs, vgs if diode else vds, vsb)

    return _bisect(carried, 0.02, float(table.vgs[-1]), current, f"L {l:g}, W {w:g}")


def _pair_vgs_carrying(table, l, w, current, vdd, vcm, vsg4):
    """VGS at which M1 carries this current with its source at VCM - VGS and
    its drain at VDD - VSG4, by bisection on the table's own current."""
    def carried(vgs):
        tail = vcm - vgs
        return w * table.current(l, vgs, vdd - vsg4 - tail, tail)

    return _bisect(carried, vcm + vsg4 - vdd + 0.01, vcm - 0.01, current, f"L {l:g}, W {w:g}")


def _hand_step6(step6, inputs, corner_tables, name):
    """gm6, the step's gm1, the pair's gm1 at its own bias and Cc at one locked corner."""
    if name not in corner_tables:
        raise KeyError(f"no tables at {name}")
    corner = next(c for c in inputs.corners if c.name == name)
    n, p = corner_tables[name]["n"], corner_tables[name]["p"]

    # M6 at n7 IBIAS with VSD6 = VDD - VCM
    id6 = step6["n7"] * inputs.ibias
    vsd6 = corner.vdd - inputs.vcm
    vsg6 = _vgs_carrying(p, step6["l6"], step6["w6"], id6, vsd6, 0.0)
    m6 = p.at_vgs(step6["l6"], vsg6, vsd6, 0.0)
    assert m6.id * step6["w6"] == pytest.approx(id6, rel=1e-4)

    # The pair at half the tail current, its drain below M4's diode
    id1 = step6["n5"] * inputs.ibias / 2
    vsg4 = _vgs_carrying(p, step6["l3"], step6["w3"], id1, 0.0, 0.0, diode=True)
    vgs1 = _pair_vgs_carrying(n, step6["l1"], step6["w1"], id1, corner.vdd, inputs.vcm, vsg4)
    tail = inputs.vcm - vgs1
    m1 = n.at_vgs(step6["l1"], vgs1, corner.vdd - vsg4 - tail, tail)
    assert m1.id * step6["w1"] == pytest.approx(id1, rel=1e-4)

    cc = amplifier.mim_capacitance(step6["side"], corner.passives)
    return {"gm6": m6.gm * step6["w6"], "gm1": 2 * math.pi * UGF_TARGET * cc,
            "gm1_pair": m1.gm * step6["w1"], "cc": cc}


def test_step6_condition_against_hand_calculation(step6, inputs, corner_tables):
    # gm1 is the pair's own at its bias, not the 2 pi UGF Cc that step 3 wants
    engine = step6["engine"].step6
    assert set(engine) == {c.name for c in inputs.corners}
    hand = _hand_step6(step6, inputs, corner_tables, STEP6_CORNER)
    assert step6["gm1"][STEP6_CORNER] == pytest.approx(hand["gm1"], rel=1e-9)
    assert inputs.cl == pytest.approx(2e-12)
    value = hand["gm6"] / (2.2 * hand["gm1_pair"] * inputs.cl / hand["cc"])
    assert engine[STEP6_CORNER] == pytest.approx(value, rel=0.01), (
        f"step 6 gm6 over 2.2 gm1 CL/Cc at {STEP6_CORNER} is {engine[STEP6_CORNER]:.4f} "
        f"in the engine, {value:.4f} by hand")


def test_step6_hand_calculation_with_cl_and_cc_swapped_fails(step6, inputs, corner_tables):
    engine = step6["engine"].step6[STEP6_CORNER]
    hand = _hand_step6(step6, inputs, corner_tables, STEP6_CORNER)
    swapped = hand["gm6"] / (2.2 * hand["gm1_pair"] * hand["cc"] / inputs.cl)
    assert (inputs.cl / hand["cc"]) ** 2 > 1.2
    assert engine != pytest.approx(swapped, rel=0.01)


def test_step6_condition_with_the_pair_gm1_at_its_bias(step6, inputs, corner_tables):
    # At every locked corner, and below the figure with the gm1 that step 3
    # wants, since step 4 sizes the pair to give at least that
    for corner in inputs.corners:
        engine = step6["engine"].step6[corner.name]
        hand = _hand_step6(step6, inputs, corner_tables, corner.name)
        value = hand["gm6"] / (2.2 * hand["gm1_pair"] * inputs.cl / hand["cc"])
        wanted = hand["gm6"] / (2.2 * hand["gm1"] * inputs.cl / hand["cc"])
        assert engine == pytest.approx(value, rel=0.01), corner.name
        assert hand["gm1_pair"] > hand["gm1"], corner.name
        assert engine < wanted, corner.name


def test_step6_corner_missing_from_the_tables_is_refused(step6, inputs, corner_tables, tmp_path):
    others = {name: tables for name, tables in corner_tables.items() if name != STEP6_CORNER}
    with pytest.raises(KeyError, match=f"no tables at {STEP6_CORNER}"):
        _hand_step6(step6, inputs, others, STEP6_CORNER)
    for source in TABLES.glob("*.npz"):
        if not source.stem.endswith(f"_{STEP6_CORNER}"):
            (tmp_path / source.name).symlink_to(source)
    with pytest.raises(SizingError, match=f"no table of .* at {STEP6_CORNER}"):
        sizing.load_corner_tables(tmp_path, inputs)


def test_step6_with_a_corner_absent_from_the_tables_names_it(step6, inputs, corner_tables):
    engine = step6["engine"]
    saved = engine.tables
    engine.tables = {name: tables for name, tables in saved.items() if name != STEP6_CORNER}
    try:
        with pytest.raises(SizingError, match=f"^no table of nfet_01v8_lvt at {STEP6_CORNER}$"):
            engine.step_second(step6["side"], step6["n5"], step6["l1"], step6["w1"],
                               step6["l3"], step6["w3"])
        engine.tables = dict(saved)
        engine.tables[STEP6_CORNER] = {"n": saved[STEP6_CORNER]["n"]}
        with pytest.raises(SizingError, match=f"^no table of pfet_01v8_lvt at {STEP6_CORNER}$"):
            engine.step_second(step6["side"], step6["n5"], step6["l1"], step6["w1"],
                               step6["l3"], step6["w3"])
    finally:
        engine.tables = saved


def test_engine_with_a_point_absent_from_the_tables_names_it(inputs, corner_tables):
    lines = []
    others = {name: tables for name, tables in corner_tables.items() if name != STEP6_CORNER}
    engine = sizing.Engine(inputs, others, log=lines.append)
    with pytest.raises(SizingError, match=f"^no table of nfet_01v8_lvt at {STEP6_CORNER}$"):
        engine.run()
    assert lines == []
