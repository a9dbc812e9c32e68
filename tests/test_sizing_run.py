# ----------------------------------------------------------------------
# test_sizing_run.py    sizing engine end to end on a small grid
# ----------------------------------------------------------------------
import contextlib
import csv
import dataclasses
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import pytest

from launchsize import amplifier, sizing
from launchsize.__main__ import main
from launchsize.layout.capacitor import units
from launchsize.amplifier import Condition
from launchsize.sizing import Prediction, SizingError, Target

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "tests/cases/small_size.toml"
FIXTURE = ROOT / "tests/cases/small_size.json"
TABLES = ROOT / "build/tables"
RECORD = ROOT / "build/design/miller_opamp.json"
GENERATED = ("python -m tests.test_sizing_run (from the project root) wrote this file from a "
             "size() run of tests/cases/small_size.toml on the small grid; do not edit")

# Grid of the small run. Every stage of the engine still runs (steps 1 to
# 8, the joint search with M6 rebalanced, both forms of M13's gate and the
# writers), on 67 designs in the run that wrote the fixture
SMALL = {
    "PASSES": 2,
    "NULLING_PASSES": 2,
    "LENGTHS": {"l1": (0.5, 0.75), "l3": (1.5, 2.0), "l6": (1.0, 1.5), "l8": (0.35, 0.5)},
    "BOUNDS": {"cc_side": (30, 31), "n5": (5, 6), "n7": (15, 15), "w1": (17, 18),
               "w3": (27, 27), "w6": (36, 40), "w8": (7, 9), "w10": (1, 3), "w13": (4, 8)},
    "REPLICA_GRID": {"w14": (8, 32), "w15": (1, 3)},
}

# Headings of the printed point table and the figures that they show
HEADINGS = {
    "gain": "gain_db", "UGF": "ugf_mhz", "PM": "pm_deg", "noise": "noise_nv", "IDD": "idd_ua",
    "slew": "slew_vus", "offset": "offset_mv", "Cc": "cc_pf", "Rz.gm6": "rz_gm6",
    "M13": "share13", "VDS9": "margin9_mv", "win.lo": "window_low_mv",
    "win.hi": "window_high_mv",
}


@contextlib.contextmanager
def small_grid():
    with pytest.MonkeyPatch.context() as patch:
        for name, value in SMALL.items():
            if isinstance(value, dict):
                for key, entry in value.items():
                    patch.setitem(getattr(sizing, name), key, entry)
            else:
                patch.setattr(sizing, name, value)
        yield patch


@dataclasses.dataclass
class Run:
    out: Path
    choice: object
    predictions: dict
    found: list
    lines: list
    start: object
    engine: object


def small_size(out, jobs=1):
    """size() on the small grid, with the choice that step 8 hands the search."""
    lines, seen = [], []
    step_nulling = sizing.Engine.step_nulling

    def spy(engine, choice):
        seen.append((engine, step_nulling(engine, choice)))
        return seen[-1][1]

    with small_grid() as patch:
        patch.setattr(sizing.Engine, "step_nulling", spy)
        choice, predictions, found = sizing.size(DESIGN, TABLES, out, log=lines.append, jobs=jobs)
    assert len(seen) == 1
    engine, start = seen[0]
    return Run(Path(out), choice, predictions, found, lines, start, engine)


def fixture_of(run):
    record = sizing.read_record(run.out / "miller_opamp.json")
    record["inputs"] = str(Path(record["inputs"]).resolve().relative_to(ROOT))
    return {
        "generated": GENERATED,
        "record": record,
        "start": dataclasses.asdict(run.start),
        "predicted": {name: {"error": p.error, "figures": p.figures}
                      for name, p in run.predictions.items()},
    }


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return small_size(tmp_path_factory.mktemp("small"), jobs=1)


@pytest.fixture(scope="module")
def expected():
    return json.loads(FIXTURE.read_text())


@pytest.fixture(scope="module")
def written(small):
    return json.loads((small.out / "miller_opamp.json").read_text())


# ----------------------------------------------------------------------
# Printed design
# ----------------------------------------------------------------------
DEVICE_ROW = re.compile(r"size: (M\d+) +(\w+) +(\d+\.\d{3}) +(\d+\.\d{3}) +(\d+) +(\d+\.\d\d) "
                        r"+(\d+\.\d{3}|-)$")
CC_ROW = re.compile(r"size: Cc +(\w+) +side (\S+) um, (\d+\.\d{4}) pF with nominal passives$")
CURRENTS_ROW = re.compile(r"size: currents at (\w+): (.+)$")


def printed_design(lines):
    """Devices, Cc and currents of the written design as printed."""
    heading = [i for i, line in enumerate(lines) if line.startswith("size: written design")]
    assert len(heading) == 1, "no written design printed, or more than one"
    devices, cc, currents = {}, None, None
    for line in lines[heading[0] + 1:]:
        if match := DEVICE_ROW.match(line):
            name, model, w, l, fingers, ratio, current = match.groups()
            devices[name] = {"model": model, "w": float(w), "l": float(l), "fingers": int(fingers),
                             "ratio": float(ratio),
                             "id_ua": None if current == "-" else float(current)}
        elif match := CC_ROW.match(line):
            cc = {"model": match[1], "side": float(match[2]), "c_pf": float(match[3])}
        elif match := CURRENTS_ROW.match(line):
            currents = {}
            for item in match[2].split(", "):
                label, value, unit = item.rsplit(" ", 2)
                assert unit == "uA", item
                currents[label.replace(" ", "_")] = None if value == "-" else float(value)
            break
    assert devices and cc and currents, "device table, Cc or currents not printed"
    return devices, cc, currents


def point_table(lines):
    """{point: (kind, {heading: text})} of the printed point table, the
    points printed with a reason in place of figures, and the table's lines."""
    start = next(i for i, line in enumerate(lines) if line.startswith("size: point "))
    headings = lines[start].split()[3:]
    rows, refused, table = {}, {}, [lines[start], lines[start + 1]]
    for line in lines[start + 2:]:
        words = line.split()
        if len(words) < 4 or words[2] not in ("locked", "crossing"):
            break
        if len(words) == 3 + len(headings):
            rows[words[1]] = (words[2], dict(zip(headings, words[3:])))
            table.append(line)
        else:
            refused[words[1]] = (words[2], " ".join(words[3:]))
    assert rows, "no point printed"
    return rows, refused, table


def compare_printed(lines, record):
    devices, cc, currents = printed_design(lines)
    assert list(devices) == list(record["devices"])
    for name, device in record["devices"].items():
        shown = devices[name]
        assert "sky130_fd_pr__" + shown["model"] == device["model"], name
        assert (shown["w"], shown["l"], shown["fingers"]) == (
            device["w"], device["l"], device["fingers"]), name
        assert shown["ratio"] == pytest.approx(device["w"] / device["l"], abs=0.005), name
        assert shown["id_ua"] == device.get("id_ua"), name
    assert "sky130_fd_pr__" + cc["model"] == record["cc"]["model"]
    assert cc["side"] == record["cc"]["w"] == record["cc"]["l"]
    assert cc["c_pf"] == record["cc"]["c_pf"]
    assert currents == record["currents_ua"]
    vcm = [line for line in lines if line.startswith("size: VCM ")]
    assert vcm == [f"size: VCM {record['vcm_v']:g} V, chosen by the search on its grid of 10 mV"]


def test_printed_design_equals_the_written_record(small, written):
    compare_printed(small.lines, written)


def test_report_of_the_present_record_shows_its_sizes():
    record = sizing.read_record(RECORD)
    compare_printed(sizing.report(record, {}, ["tt"]), record)


def test_steps_are_printed_as_the_start_and_the_design_after_the_search(small):
    lines = small.lines
    order = [next(i for i, line in enumerate(lines) if line.startswith(prefix)) for prefix in (
        "size: steps 1 to 8, the starting point of the joint search",
        "size: step 1 ", "size: step 8 nulling, the search's start:", "size: joint search",
        "size: search pass 1:", "size: form vdd:", "size: form replica:",
        "size: written design, the search's result", "size: point ")]
    assert order == sorted(order)
    assert [line[6:12] for line in lines[order[1]:order[2] + 1]] == [
        f"step {i}" for i in range(1, 9)]


def test_printed_points_name_every_point_with_locked_corners_first(small):
    rows, refused, _ = point_table(small.lines)
    assert not refused
    locked = [point.name for point in small.engine.inputs.corners]
    assert list(rows) == locked + [point.name for point in small.engine.inputs.crossings]
    assert {name: kind for name, (kind, _) in rows.items()} == {
        name: "locked" if name in locked else "crossing" for name in rows}
    for name, (_, cells) in rows.items():
        figures = small.predictions[name].figures
        assert float(cells["PM"]) == pytest.approx(figures["pm_deg"], abs=0.05), name
        assert float(cells["win.hi"]) == pytest.approx(figures["window_high_mv"], abs=0.5), name


def test_printed_misses_name_every_found_miss(small):
    printed = [line for line in small.lines if re.match(r"size: (predicted|crossing) miss: ", line)]
    assert len(printed) == len(small.found) > 0
    for line, (target, name, _) in zip(printed, small.found):
        assert f" {target.figure} at {name} is " in line


# ----------------------------------------------------------------------
# Report of an unequal record
# ----------------------------------------------------------------------
UNEQUAL = {
    "nulling": {"form": "replica"},
    "score": 0.25,
    "devices": {
        "M1": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 12.5, "l": 0.5, "fingers": 4,
               "id_ua": 21.25},
        "M6": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 480.0, "l": 1.5, "fingers": 20,
               "id_ua": 150.125},
        "M13": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 0.42, "l": 0.35, "fingers": 1},
    },
    "cc": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 27.0, "l": 27.0, "c_pf": 1.4625},
    "currents_ua": {"reference": 10.0, "tail": 42.5, "second_stage": 150.125, "chain": 9.75},
    "vcm_v": 0.79,
}
FIGURES_A = dict(gain_db=61.1, ugf_mhz=22.2, pm_deg=63.3, noise_nv=14.4, idd_ua=255.5,
                 slew_vus=16.6, offset_mv=1.77, cc_pf=0.888, rz_gm6=8.88, share13=0.99,
                 margin9_mv=111.0, window_low_mv=222.0, window_high_mv=333.0)
FIGURES_B = {figure: value * 2 for figure, value in FIGURES_A.items()}


def _point(name, figures=None, error=""):
    prediction = Prediction(Condition(name, "tt", 27.0, 1.2), error=error)
    prediction.figures.update(figures or {})
    return prediction


@pytest.mark.parametrize("order", [("ss_cold_114_low_long", "tt", "ff_hot"),
                                   ("tt", "ff_hot", "ss_cold_114_low_long")])
def test_report_shows_each_value_in_its_own_column(order):
    found = {"ss_cold_114_low_long": _point("ss_cold_114_low_long", FIGURES_B),
             "tt": _point("tt", FIGURES_A),
             "ff_hot": _point("ff_hot", error="the input pair has no operating point")}
    predictions = {name: found[name] for name in order}
    lines = sizing.report(UNEQUAL, predictions, ["tt", "ff_hot"])
    compare_printed(lines, UNEQUAL)
    assert lines[0].startswith("size: written design, the search's result: form replica")
    assert "size: currents at tt: reference 10.000 uA, tail 42.500 uA, second stage 150.125 uA, " \
           "chain 9.750 uA" in lines
    assert "size: VCM 0.79 V, chosen by the search on its grid of 10 mV" in lines
    rows, refused, table = point_table(lines)
    assert list(rows) == ["tt", "ss_cold_114_low_long"]
    assert rows["tt"][0] == "locked" and rows["ss_cold_114_low_long"][0] == "crossing"
    assert refused == {"ff_hot": ("locked", "the input pair has no operating point")}
    assert set(rows["tt"][1]) == set(HEADINGS)
    for name, figures in (("tt", FIGURES_A), ("ss_cold_114_low_long", FIGURES_B)):
        for heading, text in rows[name][1].items():
            assert float(text) == pytest.approx(figures[HEADINGS[heading]], rel=0.01), heading
    # A long point name keeps every column under its heading
    edges = [match.end() for match in re.finditer(r"\S+", table[0])][3:]
    assert len(edges) == len(HEADINGS)
    for line in table[2:]:
        assert [match.end() for match in re.finditer(r"\S+", line)][3:] == edges, line


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "miller_opamp.json"
    path.write_text('{"devices": ')
    with pytest.raises(SizingError, match="cannot read the written design"):
        sizing.read_record(path)
    with pytest.raises(SizingError, match="cannot read the written design"):
        sizing.read_record(tmp_path / "none.json")


# ----------------------------------------------------------------------
# Record and figures against the committed fixture
# ----------------------------------------------------------------------
# Figures within 1e-6 of the fixture: the run has fixed grids and counts,
# so on the same tables it repeats to the last bit, and another numpy may
# only reorder sums (1e-12 or so). A wrong scale, sign or grid step moves a
# figure by far more
FIGURE_TOLERANCE = dict(rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("key", ["format", "kit", "devices", "cc", "currents_ua", "nvt_candidate",
                                 "nulling", "choice", "misses"])
def test_record_equals_the_fixture(written, expected, key):
    assert written[key] == expected["record"][key]


def test_record_names_the_design_file_and_nothing_else_differs(written, expected):
    assert Path(written["inputs"]).resolve().relative_to(ROOT) == Path(expected["record"]["inputs"])
    assert set(written) == set(expected["record"])
    assert written["score"] == pytest.approx(expected["record"]["score"], abs=1e-4)


def test_search_starts_where_the_fixture_starts(small, expected):
    assert dataclasses.asdict(small.start) == expected["start"]
    # The search moved, or the small run would not test it
    assert dataclasses.asdict(small.choice) != expected["start"]


def test_figures_equal_the_fixture(small, expected):
    assert list(small.predictions) == list(expected["predicted"])
    for name, prediction in small.predictions.items():
        entry = expected["predicted"][name]
        assert prediction.error == entry["error"], name
        assert set(prediction.figures) == set(entry["figures"]), name
        for figure, value in entry["figures"].items():
            assert prediction.figures[figure] == pytest.approx(
                value, nan_ok=True, **FIGURE_TOLERANCE), (name, figure)


# ----------------------------------------------------------------------
# Figures at tt against hand calculations from the tables
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def tt(small):
    prediction = small.predictions["tt"]
    assert prediction.op is not None and not prediction.error
    return prediction, small.engine.tables["tt"]


@pytest.mark.parametrize("name, polarity", [("M1", "n"), ("M6", "p")])
def test_gm_in_microsiemens(tt, written, name, polarity):
    prediction, tables = tt
    bias = prediction.op.devices[name]
    table = tables[polarity]
    w, l = written["devices"][name]["w"], written["devices"][name]["l"]
    assert (bias.device.w, bias.device.l) == (w, l)
    point = table.at_vgs(l, bias.vgs, bias.vds, bias.vsb)
    figure = prediction.figures[f"gm_{name.lower()}_us"]
    assert figure == pytest.approx(point.gm * w * 1e6, rel=1e-9)
    # The slope of the table's current, 1 mV each side
    step = 1e-3
    slope = (table.current(l, bias.vgs + step, bias.vds, bias.vsb)
             - table.current(l, bias.vgs - step, bias.vds, bias.vsb)) / (2 * step)
    assert figure == pytest.approx(slope * w * 1e6, rel=0.03)
    assert 10 < figure < 10000


def test_cc_in_picofarads(small, written):
    # Cc is predicted as the equal plates that the layout draws
    side = written["cc"]["w"]
    count, width, length = units(side, side)
    assert count * width * length == pytest.approx(side**2)
    for name in ("tt", "ss_hot", "ff_cold"):
        point = small.engine.points[name]
        hand = count * amplifier.plate_capacitance(width, length, point.passives) * 1e12
        assert small.predictions[name].figures["cc_pf"] == pytest.approx(hand, rel=1e-9), name
    figures = {name: small.predictions[name].figures["cc_pf"] for name in ("tt", "ss_hot", "ff_cold")}
    # High passives give the most, low the least; about 2 fF/um2 at nom
    assert figures["ff_cold"] < figures["tt"] < figures["ss_hot"]
    assert figures["tt"] == pytest.approx(2e-3 * side**2, rel=0.2)
    assert written["cc"]["c_pf"] == pytest.approx(figures["tt"], abs=5e-5)


def test_margin9_in_millivolts(tt, written):
    prediction, tables = tt
    op = prediction.op
    vc, vbias = op.nodes["VC"], op.nodes["IBIAS"]
    m9 = written["devices"]["M9"]
    vdsat = tables["n"].at_vgs(m9["l"], vbias, vc, 0.0).vdsat
    assert 0.05 < vdsat < vc
    assert prediction.figures["margin9_mv"] == pytest.approx((vc - vdsat) * 1e3, rel=1e-9)


def test_window_in_millivolts_at_both_edges(tt, written, small):
    prediction, tables = tt
    op = prediction.op
    vcm = written["vcm_v"]
    tail, x = op.nodes["TAIL"], op.nodes["X"]
    m5, m1 = written["devices"]["M5"], written["devices"]["M1"]
    low = tail - tables["n"].at_vgs(m5["l"], op.nodes["IBIAS"], tail, 0.0).vdsat
    high = x - tail - tables["n"].at_vgs(m1["l"], vcm - tail, x - tail, tail).vdsat
    assert prediction.figures["window_low_mv"] == pytest.approx(low * 1e3, rel=1e-9)
    assert prediction.figures["window_high_mv"] == pytest.approx(high * 1e3, rel=1e-9)
    assert low != pytest.approx(high, rel=0.05)


def test_nvt_overdrive_in_millivolts(tt, written):
    prediction, tables = tt
    op = prediction.op
    vdd, va = op.condition.vdd, op.nodes["VA"]
    assert written["nvt_candidate"]["l"] == sizing.NVT_LENGTH
    vth = tables["nvt"].at_vgs(sizing.NVT_LENGTH, vdd - va, 0.0, va).vth
    assert prediction.figures["nvt_overdrive_mv"] == pytest.approx((vdd - va - vth) * 1e3,
                                                                   rel=1e-9)
    assert abs(prediction.figures["nvt_overdrive_mv"]) > 1


# ----------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------
def test_write_reads_back_as_the_record(small, tmp_path):
    inputs = small.engine.inputs
    path, _ = sizing.write(tmp_path, small.choice, inputs, small.predictions, small.found, 0.125)
    assert json.loads(path.read_text()) == sizing.record(small.choice, inputs, small.predictions,
                                                         small.found, 0.125)


def test_predicted_table_has_a_row_a_point_and_gm_in_device_order(small):
    with (small.out / "predicted.csv").open() as handle:
        rows = list(csv.reader(handle))
    gms = [f"gm_m{number}_us" for number in range(1, 14)]
    assert rows[0] == list(sizing.COLUMNS) + gms
    assert [row[0] for row in rows[1:]] == list(small.predictions)
    for row in rows[1:]:
        figures = small.predictions[row[0]].figures
        for column, text in zip(rows[0][7:], row[7:]):
            value = figures.get(column)
            assert text == ("" if value is None else f"{value:.6g}"), (row[0], column)


def test_unwritable_folder_is_refused(small, tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    with pytest.raises(SizingError, match="cannot write the design"):
        sizing.write(blocked / "design", small.choice, small.engine.inputs, small.predictions,
                     small.found, 0.0)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_command_without_jobs_writes_the_same_design(small, tmp_path, capsys):
    with small_grid():
        status = main(["size", str(DESIGN), "--tables", str(TABLES), "--out", str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert json.loads((tmp_path / "miller_opamp.json").read_text()) == json.loads(
        (small.out / "miller_opamp.json").read_text())
    assert (tmp_path / "predicted.csv").read_bytes() == (small.out / "predicted.csv").read_bytes()
    assert printed_design(printed) == printed_design(small.lines)


# ----------------------------------------------------------------------
# Engine parts that the small run leaves equal
# ----------------------------------------------------------------------
def _engine(small, log=None):
    return sizing.Engine(small.engine.inputs, small.engine.tables, log=log or (lambda line: None))


def test_pair_length_follows_the_intrinsic_gain_the_gain_target_asks(small):
    # Step 4 wants gm/gds of the pair at least twice the first stage's
    # share of the gain, 2 10^((gain/2 + 3)/20): 67.0 for 55 dB
    engine = _engine(small)
    side = engine.step_cc()
    n5 = engine.step_tail(side)
    gm1 = engine.step_gm1(side)
    id1 = n5 * engine.inputs.ibias / 2

    def pick(gain):
        engine.targets = tuple(dataclasses.replace(target, bound=gain)
                               if target.figure == "gain_db" else target
                               for target in engine.targets)
        l1, steps = engine.step_pair(n5, gm1)
        w1 = steps * sizing.STEPS["w1"]
        points = [engine._pair_at(l1, w1, id1, corner.name)[1] for corner in engine.corners()]
        return l1, w1, min(point.gm / point.gds for point in points)

    wanted = 2 * 10 ** ((55 / 2 + 3) / 20)
    assert wanted == pytest.approx(67.0, abs=0.05)
    short = pick(40.0)
    assert short[2] >= 2 * 10 ** ((40 / 2 + 3) / 20)
    assert short[2] < wanted
    chosen = pick(55.0)
    assert chosen[2] >= wanted
    assert chosen[0] > short[0]


def test_score_of_a_design_with_a_missing_figure_is_the_floor(small, monkeypatch):
    engine = _engine(small)
    choice = small.choice

    def predictions(margins):
        found = {name: _point(name) for name in engine.searched}
        for target in engine.targets:
            if not sizing.applies(target, choice.form):
                continue
            for name in target.points:
                step = margins.get((target.figure, name), 1.0) * sizing.SCALES[target.figure]
                found[name].figures[target.figure] = target.bound + (
                    step if target.side == "min" else -step)
        return found

    rows = sum(len(target.points) for target in engine.targets
               if sizing.applies(target, choice.form))
    cases = {"held": {}, "missed": {("pm_deg", "tt"): -0.5},
             "nan": {("gain_db", "ss_hot"): math.nan}}
    scores = {}
    for case, margins in cases.items():
        monkeypatch.setattr(engine, "evaluate", lambda choice, margins=margins: predictions(margins))
        scores[case] = engine.score(choice)
    assert scores["held"] == pytest.approx(0.1 + 0.02)
    assert scores["missed"] == pytest.approx(-0.5 + 0.1 * -0.5 + 0.02 * (rows - 1.5) / rows)
    assert scores["nan"] == -1e9


@pytest.mark.parametrize("figure, bound, side, value, expected", [
    ("pm_deg", 64.0, "min", 65.0, 0.5),
    ("pm_deg", 64.0, "min", 63.0, -0.5),
    ("offset_mv", 1.7, "max", 1.5, 2.0),
    ("offset_mv", 1.7, "max", 1.9, -2.0),
    ("window_high_mv", 100.0, "min", 120.0, 1.0),
    ("idd_ua", 250.0, "max", 252.0, -2.0),
])
def test_margin_in_units_of_its_scale(figure, bound, side, value, expected):
    target = Target(figure, bound, side, ("tt",), "case")
    assert sizing.margin(target, value) == pytest.approx(expected)


def test_rebalanced_keeps_m6_as_far_from_balance_as_before(small):
    engine = _engine(small)
    balanced = engine.balanced(small.choice)
    low, high = sizing.BOUNDS["w6"]
    moved = balanced.with_(n5=balanced.n5 + 1)
    target = engine.balanced(moved).w6
    assert low + 2 < target < high and target != balanced.w6
    assert engine.rebalanced(balanced, balanced) == balanced
    assert engine.rebalanced(balanced, moved).w6 == target
    off = balanced.with_(w6=balanced.w6 - 2)
    assert engine.rebalanced(off, moved).w6 == target - 2


def test_step_8_searches_the_nulling_devices_until_no_step_helps(small, monkeypatch):
    # A narrow ridge along W8 = W13 that the coordinate search climbs by
    # two steps of each field a pass, from W8 8 and W13 5 to 18 and 18 in
    # seven passes
    engine = _engine(small)
    fields = ("w8", "w13", "l13")
    monkeypatch.setitem(sizing.LENGTHS, "l8", (0.35,))

    def ridge(choice):
        return -0.75 * (choice.w8 - choice.w13) ** 2 + min(choice.w8 + choice.w13, 36)

    monkeypatch.setattr(engine, "score", ridge)

    def improvable(choice):
        return any(ridge(trial) > ridge(choice) + 1e-6
                   for trial in engine.neighbours(choice, fields))

    start = small.start.with_(**{**sizing.START, "l8": 0.35})
    assert improvable(engine.search(start, fields, passes=4, quiet=True))
    found = engine.step_nulling(start)
    assert not improvable(found)
    assert ridge(found) == 36


def test_one_more_pass_after_step_8_moves_no_width_past_a_grid_step(small):
    # Step 8 ends its search of M8, M13 and L13 after 8 passes; one more
    # pass on the run's own grid and tables must find it settled
    fields = ("w8", "w13", "l13")
    with small_grid():
        after = small.engine.search(small.start, fields, passes=1, quiet=True)
    for name in ("w8", "w13"):
        assert abs(getattr(after, name) - getattr(small.start, name)) <= 1, name
    lengths = sizing.LENGTHS["l13"]
    assert abs(lengths.index(after.l13) - lengths.index(small.start.l13)) <= 1
    assert after.with_(**{name: getattr(small.start, name) for name in fields}) == small.start


@pytest.mark.parametrize("form", ["vdd", "replica"])
def test_record_of_each_form_is_read_by_the_netlist_writer(small, form):
    from launchsize.schematic import FORMS, load_sizes

    path = small.out / "forms" / f"{form}.json"
    sizes = load_sizes(path)
    assert sizes.form == form
    assert set(sizes.devices) == set(FORMS[form])
    expected = sizing.sizes_of(sizing.Choice(**sizing.read_record(path)["choice"]))
    for name, device in sizes.devices.items():
        assert (device.w, device.l, device.fingers) == (
            expected[name].w, expected[name].l, expected[name].fingers), name


# ----------------------------------------------------------------------
# Fixture writer
# ----------------------------------------------------------------------
if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        run = small_size(folder, jobs=1)
        FIXTURE.write_text(json.dumps(fixture_of(run), indent=1) + "\n")
    print(f"wrote {FIXTURE.relative_to(ROOT)}", file=sys.stderr)
