# ----------------------------------------------------------------------
# test_square_law_study.py    study 1's fit, rules and readers
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from launchsize import simulate, squarelaw, tables
from launchsize.amplifier import Condition, Transistor
from launchsize.studies import square_law as study
from launchsize.studies.square_law import StudyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
TABLES = ROOT / "build/tables"
KIT = "sky130"


# ----------------------------------------------------------------------
# K' fit
# ----------------------------------------------------------------------
def test_fit_recovers_a_known_square_law():
    k, vt = 150e-6, 0.42
    vgs = np.arange(0.52, 0.73, 0.01)
    current = k / 2 * (vgs - vt) ** 2
    fitted, threshold = study.fit_square_law(vgs, current)
    assert fitted == pytest.approx(k, rel=0.01)
    assert threshold == pytest.approx(vt, abs=1e-3)


@pytest.mark.parametrize("vgs, current", [
    ([0.5, 0.6], [1e-6, 2e-6]),
    ([0.5, 0.6, 0.7], [1e-6, 0.0, 3e-6]),
    ([0.5, 0.6, 0.7], [1e-6, float("nan"), 3e-6]),
    ([0.5, 0.6, 0.7], [3e-6, 2e-6, 1e-6]),
])
def test_fit_refuses_too_few_or_garbled_points(vgs, current):
    with pytest.raises(StudyError):
        study.fit_square_law(vgs, current)


class FakeKind:
    name = "nfet_fake"
    lengths = (0.35, 1.0)


class FakeTable:
    """A table of one square-law device: K' 200 uA/V2, VT 0.45 V, lambda 0.1/V."""
    kind = FakeKind()

    def __init__(self):
        self.vgs = np.round(np.arange(121) * 0.01, 3)
        shape = (2, len(tables.VSB), len(tables.VDS), len(self.vgs))
        overdrive = np.clip(self.vgs - 0.45, 1e-3, None)
        lengths = np.array(self.kind.lengths)[:, None, None, None]
        current = 200e-6 / 2 * overdrive ** 2 / lengths * np.ones(shape)
        self.data = {"id": current, "vth": np.full(shape, 0.45), "gds": 0.1 * current}


def test_fit_points_keep_the_overdrive_range():
    vgs, current, slope = study.fit_points(FakeTable(), 1.0)
    assert vgs.min() == pytest.approx(0.55) and vgs.max() == pytest.approx(0.75)
    k, vt = study.fit_square_law(vgs, current)
    assert k == pytest.approx(200e-6, rel=1e-3) and vt == pytest.approx(0.45, abs=1e-3)
    assert np.median(slope) == pytest.approx(0.1)


def test_fit_points_refuse_a_length_off_the_grid():
    with pytest.raises(StudyError, match="not on the grid"):
        study.fit_points(FakeTable(), 0.5)


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------
@pytest.mark.parametrize("ratio, beyond", [(2.01, True), (0.497, True), (1.99, False),
                                           (0.503, False), (0.0, True), (math.inf, True)])
def test_factor_of_two_rule(ratio, beyond):
    assert study.beyond_factor(ratio) is beyond


@pytest.mark.parametrize("ratio, inside", [(1.151, False), (1.149, True), (0.849, False),
                                           (0.851, True)])
def test_fifteen_percent_rule(ratio, inside):
    assert study.within(ratio) is inside


@pytest.mark.parametrize("ratio", [float("nan"), -0.5, "1.2", None, True])
def test_rules_refuse_what_is_not_a_ratio(ratio):
    with pytest.raises(StudyError):
        study.beyond_factor(ratio)
    with pytest.raises(StudyError):
        study.within(ratio)


@pytest.mark.parametrize("ratios, expected", [
    ([0.4, 2.0], 0.4), ([2.0, 0.4], 0.4),          # under-prediction is the worse
    ([3.0, 0.5], 3.0), ([0.5, 3.0], 3.0),          # over-prediction is the worse
    ([1.1, 0.0, 5.0], 0.0), ([math.inf, 0.9], math.inf),
])
def test_worst_ratio_in_both_orders(ratios, expected):
    assert study.worst(ratios) == expected


def test_worst_refuses_nothing():
    with pytest.raises(StudyError):
        study.worst([])


def test_share_beyond_spread():
    assert study.share_beyond([1.0, 1.26, 0.79, 1.24, 0.81]) == pytest.approx(0.4)


def row(model, ratio, design="paper", corner="tt", device="M8", quantity="gtriode"):
    return study.Row(design, corner, device, quantity, model, ratio, 1.0, 10.0)


def test_support_needs_both_sides_at_one_point():
    rows = [row("paper", 2.01), row("tables", 1.149),                       # supported
            row("paper", 0.0, corner="ss_hot"), row("tables", 1.151, corner="ss_hot"),
            row("paper", 1.99, corner="ff_cold"), row("tables", 1.0, corner="ff_cold"),
            row("paper", 3.0, quantity="vgs", device="M1"), row("tables", 1.0, quantity="vgs",
                                                                device="M1")]
    found = study.supporting(rows)
    assert [(paper.corner, paper.quantity) for paper, _ in found] == [("tt", "gtriode")]


def test_summary_picks_the_worst_row_in_both_orders():
    def rows(order):
        made = [study.Row("paper", "tt", "M1", "gm", model, value, 1.0, 10.0)
                for model in study.MODELS for value in order]
        made += [study.Row("paper", "tt", "M1", "vgs", model, 0.6, 0.62, 10.0)
                 for model in study.MODELS]
        return made
    for order in ([0.45, 2.1], [2.1, 0.45]):
        assert study.summary(rows(order))["paper"]["worst"].ratio == 0.45
    for order in ([0.6, 2.1], [2.1, 0.6]):
        assert study.summary(rows(order))["tables"]["worst"].ratio == 2.1


@pytest.mark.parametrize("row_name, status, checks, expected", [
    ("dc_gain", "missed", {"gain": False}, "missed, as the procedure's own check predicts"),
    ("dc_gain", "missed", {"gain": True}, "missed, not predicted by the procedure"),
    ("dc_gain", "met", {"gain": False}, "met, against the procedure's own check"),
    ("unity_gain_frequency", "missed", {}, "missed, not predicted by the procedure"),
    ("input_noise", "missed", {}, "missed, the procedure predicts nothing of it"),
    ("input_noise", "met", None, "met"),
])
def test_outcome_beside_the_procedure(row_name, status, checks, expected):
    assert study.classify(row_name, status, checks) == expected


def test_outcome_needs_the_procedure_check():
    with pytest.raises(StudyError, match="no check"):
        study.classify("supply_current", "missed", {"gain": True})


# ----------------------------------------------------------------------
# Predictions against a hand calculation
# ----------------------------------------------------------------------
def test_paper_gm1_at_its_simulated_current():
    # W/L of M1 from the procedure on the design file, and the drain current
    # of M1 that ngspice gave the paper design at tt in the study's run:
    # gm1 = sqrt(2 x 270 uA/V2 x 7.093 x 20.5225 uA) = 280.4 uS
    record = squarelaw.size(squarelaw.load_inputs(DESIGN))
    assert record.value("wl1", "") == pytest.approx(7.093, abs=5e-4)
    paper = study.paper_constants(squarelaw.load_inputs(DESIGN))
    figures = study.square_law_saturated(paper.kn, paper.vtn, 7.093, 20.5225e-6)
    assert figures["gm"] == pytest.approx(280.4e-6, rel=0.01)
    assert figures["vdsat"] == pytest.approx(0.1465, rel=0.01)       # 2 ID / gm
    assert figures["vgs"] == pytest.approx(0.6465, rel=0.01)


def test_triode_conductance_by_hand():
    # K'p (W/L) (VSG - VT) = 70 uA/V2 x 40.638 x (0.55 - 0.5) = 142.2 uS
    assert study.square_law_triode(70e-6, 0.5, 40.638, 0.55) == pytest.approx(142.2e-6, rel=0.01)
    assert study.square_law_triode(70e-6, 0.5, 40.638, 0.43) == 0.0


def test_procedure_gbw_and_noise_by_hand():
    record = squarelaw.size(squarelaw.load_inputs(DESIGN))
    figures = study.procedure_figures(record, 27.0)
    gm1, cc = record.si("gm1"), record.si("cc")
    assert figures["gbw_mhz"] == pytest.approx(gm1 / (2 * math.pi * cc) / 1e6, rel=1e-6)
    # 16 kT / 3 gm1 (1 + gm3/gm1) at 300.15 K
    gm3 = math.sqrt(2 * 70e-6 * record.si("wl3") * record.si("id1"))
    density = 16 * 1.380649e-23 * 300.15 / (3 * gm1) * (1 + gm3 / gm1)
    assert figures["noise_nv"] == pytest.approx(math.sqrt(density) * 1e9, rel=0.01)
    # by hand: gm1 = 290 uS, gm3 = sqrt(2 x 70 uA/V2 x 10.06 x 22 uA) = 176 uS,
    # 2.21e-20 / 290e-6 x 1.61 = 1.22e-16 V2/Hz, 11.1 nV/rtHz
    assert figures["noise_nv"] == pytest.approx(11.06, abs=0.05)


def point(**changes):
    """A simulated bias of the five judged devices, as the ngspice run prints it."""
    values = {}
    for name in study.SATURATED + study.TRIODE:
        for quantity in study.OPERATING:
            values[f"{name.lower()}_{quantity}"] = 0.5
        values[f"{name.lower()}_id"] = 20e-6
        values[f"{name.lower()}_gm"] = 300e-6
        values[f"{name.lower()}_gds"] = 50e-6
        values[f"{name.lower()}_vbs"] = 0.0
    values.update(changes)
    return values


DEVICES = {name: Transistor(name, 10.0, 1.0, 1) for name in study.SATURATED + study.TRIODE}


class PlainTable:
    """Stands in for the tables where only the square law is under test."""
    def current(self, length, vgs, vds, vsb):
        return 1e-6 * math.exp((vgs - 0.5) / 0.05)

    def at_vgs(self, length, vgs, vds, vsb):
        class Point:
            gm, vdsat = 25e-6, 0.1
        return Point()

    def triode(self, length, vgs, vsb):
        return 5e-6

    vgs = np.round(np.arange(121) * 0.01, 3)

    class kind:
        name = "plain"

    class corner:
        name = "tt"


def test_point_rows_carry_each_model_and_the_hand_figure():
    paper = study.Constants("paper", 270e-6, 70e-6, 0.5, 0.5, 0.1, 0.1)
    rows = study.predict_point("paper", "tt", point(m1_id=20.5225e-6), DEVICES, [paper],
                               {"n": PlainTable(), "p": PlainTable()})
    gm1 = next(row for row in rows if row.device == "M1" and row.quantity == "gm"
               and row.model == "paper")
    # sqrt(2 x 270 uA/V2 x 10 x 20.5225 uA) = 332.9 uS against 300 uS
    assert gm1.predicted == pytest.approx(332.9e-6, rel=0.01)
    assert gm1.ratio == pytest.approx(332.9 / 300, rel=0.01)
    vgs = next(row for row in rows if row.device == "M1" and row.quantity == "vgs"
               and row.model == "paper")
    # VT + 2 ID / gm = 0.5 + 0.1233 V against 0.5 V
    assert vgs.error_mv == pytest.approx(123.3, rel=0.01)


@pytest.mark.parametrize("changes, message", [
    ({"m4_vdsat": None}, "lacks m4_vdsat"),
    ({"m6_gm": "x"}, "m6_gm = 'x'"),
    ({"m8_vgs": float("nan")}, "m8_vgs = nan"),
])
def test_a_garbled_bias_fails(changes, message):
    values = point()
    for key, value in changes.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    paper = study.Constants("paper", 270e-6, 70e-6, 0.5, 0.5, 0.1, 0.1)
    with pytest.raises(StudyError, match=message):
        study.predict_point("paper", "tt", values, DEVICES, [paper],
                            {"n": PlainTable(), "p": PlainTable()})


# ----------------------------------------------------------------------
# Operating-point file and sign-off report
# ----------------------------------------------------------------------
def test_operating_points_round_trip(tmp_path):
    points = {("paper", "tt"): {"m1_id": 2e-5}, ("engine", "tt"): {"m1_id": 3e-5}}
    path = study.write_points(points, tmp_path / "points.json")
    assert study.load_points(path) == points


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{", "garbled"),
    ("[]", "no designs"),
    ('{"paper": {}}', "paper has no corners"),
    ('{"paper": {"tt": 3}}', "paper at tt"),
])
def test_missing_or_garbled_operating_points_fail(tmp_path, text, message):
    path = tmp_path / "points.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.load_points(path)


def report(folder, items=None, notes=None, values="row,where,value,unit,netlist\n"):
    folder.mkdir(parents=True, exist_ok=True)
    items = items if items is not None else [
        {"name": f"{name}/schematic", "status": "pass", "text": "fine"} for name in study.BINDING]
    notes = notes if notes is not None else [
        f"stretch row {name}, met on the schematic: 1 (at least 0)" for name in study.STRETCH]
    figures = {f"spec.{name}.schematic": {"value": 1.0} for name in study.BINDING + study.STRETCH}
    (folder / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"items": items, "notes": notes, "figures": figures}}}))
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_report_gives_rows_and_corner_values(tmp_path):
    folder = report(tmp_path / "so", values="row,where,value,unit,netlist\n"
                                            "input_noise,tt,12.5,nV/rtHz,schematic\n")
    rows = study.read_report(folder, "test")
    assert rows["dc_gain"]["status"] == "met"
    assert rows["cmrr"]["status"] == "met"
    assert rows["input_noise"]["values"] == {"tt": 12.5}


def test_report_reads_a_row_not_measured(tmp_path):
    notes = [f"stretch row {name}, not measured: no value" for name in study.STRETCH]
    rows = study.read_report(report(tmp_path / "so", notes=notes), "test")
    assert rows["slew_rate"]["status"] == "not measured"
    assert rows["slew_rate"]["unmeasured"] == "all"


def test_report_counts_the_runs_not_measured(tmp_path):
    notes = [f"stretch row {name}, not measured: 3 of 6 runs gave no value: at tt_cold"
             for name in study.STRETCH]
    rows = study.read_report(report(tmp_path / "so", notes=notes), "test")
    assert rows["slew_rate"]["unmeasured"] == "3 of 6"


@pytest.mark.parametrize("damage, message", [
    ("no report", "cannot read"),
    ("garbled report", "garbled sign-off report"),
    ("no items", "no spec items"),
    ("row missing", "no verdict of offset_sigma"),
    ("note unread", "unread note"),
    ("no values", "cannot read"),
    ("garbled values", "garbled"),
])
def test_missing_or_garbled_report_fails(tmp_path, damage, message):
    folder = report(tmp_path / "so")
    if damage == "no report":
        (folder / "report.json").unlink()
    elif damage == "garbled report":
        (folder / "report.json").write_text("{")
    elif damage == "no items":
        (folder / "report.json").write_text('{"checks": {}}')
    elif damage == "row missing":
        items = [{"name": f"{name}/schematic", "status": "pass"} for name in study.BINDING[:-1]]
        report(folder, items=items)
    elif damage == "note unread":
        report(folder, notes=[f"stretch row {name}, lost" for name in study.STRETCH])
    elif damage == "no values":
        (folder / "spec" / "values.csv").unlink()
    elif damage == "garbled values":
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                    "input_noise,tt,twelve,nV/rtHz,schematic\n")
    with pytest.raises(StudyError, match=message):
        study.read_report(folder, "test")


# ----------------------------------------------------------------------
# Tables against a second simulation
# ----------------------------------------------------------------------
DECK = """one nfet_01v8_lvt at a fixed bias
VG g 0 {vgs}
VD d 0 {vds}
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1
.control
op
let id = -i(vd)
echo "id = $&id"
let gm = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm = $&gm"
let gds = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds = $&gds"
let vdsat = @m.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "vdsat = $&vdsat"
.endc
.end
"""


@pytest.fixture(scope="module")
def tt_table():
    corner = tables.TableCorner("tt", "tt", 27.0)
    return tables.load_table(TABLES, "nfet_01v8_lvt", corner, KIT)


def test_tables_at_a_simulated_current_match_ngspice(tmp_path, tt_table):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    where = Condition("tt", "tt", 27.0, 1.2)
    figures = simulate.run_deck(DECK.format(vgs=0.58, vds=0.6), netlist, where, tmp_path / "sat")
    device = Transistor("M1", 10.0, 0.5, 1)
    guess = study.table_saturated(tt_table, device, figures["id"], 0.6, 0.0)
    assert guess["vgs"] == pytest.approx(0.58, abs=0.005)
    assert guess["gm"] == pytest.approx(figures["gm"], rel=0.03)
    assert guess["vdsat"] == pytest.approx(figures["vdsat"], rel=0.03)

    figures = simulate.run_deck(DECK.format(vgs=0.55, vds=0.001), netlist, where, tmp_path / "lin")
    conductance = study.table_triode(tt_table, device, 0.55, 0.0)
    assert conductance == pytest.approx(figures["gds"], rel=0.03)
