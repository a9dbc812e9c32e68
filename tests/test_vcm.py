# ----------------------------------------------------------------------
# test_vcm.py    the input common mode: step 4's window, the search's
#                range and grid, and the files that carry the chosen VCM
# ----------------------------------------------------------------------
import dataclasses
import json
import re
from pathlib import Path

import pytest

from conftest import absolute_wiring

from launchsize import benches, plots, sizing, verify
# inputs and corner_tables are the fixtures of test_sizing_checks, shared by name
from tests.test_sizing_checks import BELOW_CORNER, corner_tables, inputs, window_below

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
LIMITS = ROOT / "signoff/opamp.limits.toml"
RECORD = ROOT / "build/design/miller_opamp.json"
PREDICTED = ROOT / "build/design/predicted.csv"

WINDOW_MV = 100.0           # [margins] window_mv of the design file
GRID_MV = 10                # the engine's grid of VCM (architecture 2.3)

# Step 4 and the hand figure both solve the table's current for VGS1, by
# brentq and by bisection
HAND_TOLERANCE_MV = 0.5
# The prediction's window comes from the full operating point, where M1's
# drain sits at X instead of VDS_PAIR above its source
PREDICTION_TOLERANCE_MV = 5.0


@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"no sizing record {RECORD}; run `make size`")
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def engine(inputs, corner_tables):
    return sizing.Engine(inputs, corner_tables, log=lambda line: None)


def _pair_of(choice):
    return choice.l1, choice.w1 * sizing.STEPS["w1"], choice.n5


# ----------------------------------------------------------------------
# Step 4 at the edge of its window
# ----------------------------------------------------------------------
def _step4(inputs, corner_tables, vcm_mv):
    """Steps 1 to 4 with the steps' VCM at vcm_mv; (l1, width steps) or the refusal."""
    engine = sizing.Engine(dataclasses.replace(inputs, vcm=vcm_mv / 1e3), corner_tables,
                           log=lambda line: None)
    side = engine.step_cc()
    n5 = engine.step_tail(side)
    try:
        return engine.step_pair(n5, engine.step_gm1(side)), engine
    except sizing.SizingError as error:
        return str(error), engine


@pytest.fixture(scope="module")
def step4_edge(inputs, corner_tables):
    """The least VCM on the grid that step 4 accepts, from the design's down."""
    vcm_mv = round(inputs.vcm * 1e3)
    found, _ = _step4(inputs, corner_tables, vcm_mv)
    assert not isinstance(found, str), f"step 4 refuses the design's own VCM: {found}"
    while True:
        below, _ = _step4(inputs, corner_tables, vcm_mv - GRID_MV)
        if isinstance(below, str):
            return vcm_mv, below
        vcm_mv -= GRID_MV
        assert vcm_mv > 500, "step 4 accepts every VCM down to 0.5 V"


def test_step4_refuses_10_mv_below_its_least_vcm(step4_edge, inputs, corner_tables):
    least, refusal = step4_edge
    below = (least - GRID_MV) / 1e3
    match = re.fullmatch(
        rf"step 4: VCM {below:g} V leaves (\S+) mV below it at (\w+) with M1, M2 at \S+ um, "
        rf"the best of the grid, under the input window of {WINDOW_MV:.0f} mV; no length of the "
        r"grid gives gm1, the noise and the window at every locked corner and crossing", refusal)
    assert match, refusal
    assert float(match[1]) < WINDOW_MV
    assert match[2] in {point.name for point in inputs.corners + inputs.crossings}

    # The least one is kept, and its window holds at every point
    kept, engine = _step4(inputs, corner_tables, least)
    assert not isinstance(kept, str), kept
    assert set(engine.step4) == {point.name for point in inputs.corners + inputs.crossings}
    assert min(engine.step4.values()) >= WINDOW_MV


# ----------------------------------------------------------------------
# The search's range: the written design's pair at the edge of its window
# ----------------------------------------------------------------------
def test_search_refuses_10_mv_below_the_least_vcm_of_its_pair(engine, record):
    choice = sizing.Choice(**record["choice"])
    assert engine.refusal(choice) is None, "the written design is refused"
    least = choice.vcm_mv
    while engine.refusal(choice.with_(vcm_mv=least - GRID_MV)) is None:
        least -= GRID_MV
        assert least > 500, "the window holds down to 0.5 V"
    kept = choice.with_(vcm_mv=least)
    refused = choice.with_(vcm_mv=least - GRID_MV)
    assert engine.refusal(kept) is None
    message = engine.refusal(refused)
    match = re.fullmatch(rf"VCM {refused.vcm_mv / 1e3:g} V leaves (\S+) mV below it at (\w+), "
                         rf"under the input window of {WINDOW_MV:g} mV", message)
    assert match and float(match[1]) < WINDOW_MV, message
    assert match[2] in engine.points

    # A refused choice has no prediction and the lowest score
    predictions = engine.evaluate(refused)
    assert all(prediction.error == message for prediction in predictions.values())
    assert engine.score(refused) == -1e9
    assert engine.score(kept) > -1e9


def test_window_at_the_chosen_vcm_against_hand_calculation(engine, record, inputs, corner_tables):
    choice = sizing.Choice(**record["choice"])
    vcm = record["vcm_v"]
    assert choice.vcm_mv == round(vcm * 1e3)
    found = engine.windows_below(*_pair_of(choice), vcm)[BELOW_CORNER]
    hand = window_below(None, inputs, corner_tables, BELOW_CORNER, vcm=vcm, pair=_pair_of(choice))
    assert found == pytest.approx(hand, abs=HAND_TOLERANCE_MV), (
        f"window below VCM {vcm:g} V at {BELOW_CORNER}: {found:.2f} mV in the engine, "
        f"{hand:.2f} mV by hand")

    # A factor of 2 or a term of the wrong sign falls outside the tolerance
    assert not 2 * hand == pytest.approx(found, abs=HAND_TOLERANCE_MV)
    assert hand > 20 * HAND_TOLERANCE_MV

    # The prediction's figure from the full operating point, a second method
    rows = {row.split(",")[0]: row.split(",") for row in PREDICTED.read_text().splitlines()}
    column = rows["point"].index("window_low_mv")
    assert float(rows[BELOW_CORNER][column]) == pytest.approx(found, abs=PREDICTION_TOLERANCE_MV)


def test_window_below_is_least_where_the_pair_needs_most_vgs(engine, record):
    choice = sizing.Choice(**record["choice"])
    windows = engine.windows_below(*_pair_of(choice), record["vcm_v"])
    assert min(windows, key=windows.get) == BELOW_CORNER


@pytest.mark.parametrize("low, high", [(112.0, 95.0), (95.0, 112.0)])
def test_window_short_names_the_point_furthest_under(engine, low, high):
    windows = {"tt": 150.0, "ss_cold_114": low, "ss_room": high}
    assert engine.window_short(windows) == (min(low, high),
                                            "ss_cold_114" if low < high else "ss_room")
    assert engine.window_short({"tt": 150.0, "ss_room": 100.0}) is None
    assert engine.window_short({"tt": 150.0, "ss_room": 99.9}) == (99.9, "ss_room")
    assert engine.window_short({"tt": 150.0, "ss_room": None})[1] == "ss_room"


# ----------------------------------------------------------------------
# The grid of VCM
# ----------------------------------------------------------------------
def test_vcm_steps_by_10_mv_within_its_bounds(record):
    choice = sizing.Choice(**record["choice"])
    assert sizing.Engine._step(choice, "vcm_mv", 1).vcm_mv == choice.vcm_mv + GRID_MV
    assert sizing.Engine._step(choice, "vcm_mv", -1).vcm_mv == choice.vcm_mv - GRID_MV
    low, high = sizing.BOUNDS["vcm_mv"]
    assert sizing.Engine._step(choice.with_(vcm_mv=low), "vcm_mv", -1) is None
    assert sizing.Engine._step(choice.with_(vcm_mv=high), "vcm_mv", 1) is None
    assert sizing.sizes_of(choice.with_(vcm_mv=830)).vcm == pytest.approx(0.83)


def test_the_record_carries_the_chosen_vcm(record):
    assert record["vcm_v"] == pytest.approx(record["choice"]["vcm_mv"] / 1e3)
    assert record["choice"]["vcm_mv"] % GRID_MV == 0


# ----------------------------------------------------------------------
# A design file without a usable vcm_v
# ----------------------------------------------------------------------
def _design_copy(folder, text=None):
    text = absolute_wiring(re.sub(r"^limits\s*=.*$", f'limits   = "{LIMITS}"',
                                  text or DESIGN.read_text(), flags=re.M))
    path = folder / "opamp.toml"
    path.write_text(text)
    return path


def _with_vcm(line):
    # The first vcm_v is that of [inputs]; [squarelaw.bias] has its own
    text = DESIGN.read_text()
    text, count = re.subn(r"^vcm_v\s*=.*\n", line, text, count=1, flags=re.M)
    assert count == 1
    assert re.search(r"^\[inputs\]\n(?:(?!^\[).*\n)*" + re.escape(line), text, flags=re.M)
    return text


@pytest.mark.parametrize("line, message", [
    ("", r"\[inputs\] lacks vcm_v"),
    ("vcm_v = 'high'\n", r"\[inputs\] vcm_v is not a number: 'high'"),
    ("vcm_v = -0.8\n", r"\[inputs\] vcm_v must be positive"),
    ("vcm_v = 0.825\n", r"vcm_v 0.825 is not on the engine's grid of 10 mV"),
    ("vcm_v = 1.2\n", r"vcm_v 1.2 is outside the engine's range of 0.5 to 1.1 V"),
])
def test_design_without_a_usable_vcm_fails(tmp_path, line, message):
    design = _design_copy(tmp_path, _with_vcm(line))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_inputs(design)


def test_design_with_vcm_on_the_grid_is_read(tmp_path):
    design = _design_copy(tmp_path, _with_vcm("vcm_v = 0.83\n"))
    assert sizing.load_inputs(design).vcm == pytest.approx(0.83)


# ----------------------------------------------------------------------
# Readers of the chosen VCM: benches, verify, the pictures
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text", ['{"format": 1}', '{"vcm_v": "high"}', '{"vcm_v": 0}',
                                  '{"vcm_v": ', "[0.83]"])
def test_readers_refuse_a_record_without_a_usable_vcm(tmp_path, text):
    record = tmp_path / "miller_opamp.json"
    record.write_text(text)
    with pytest.raises(benches.BenchError, match="sizing record"):
        benches.write(DESIGN, tmp_path / "out", record=record)
    with pytest.raises(verify.VerifyError, match="sizing record"):
        verify.record_vcm(record)


def test_readers_refuse_a_missing_record(tmp_path):
    with pytest.raises(benches.BenchError, match="cannot read the sizing record"):
        benches.write(DESIGN, tmp_path / "out", record=tmp_path / "none.json")
    with pytest.raises(verify.VerifyError, match="cannot read the sizing record"):
        verify.record_vcm(tmp_path / "none.json")


def test_benches_state_the_chosen_vcm(tmp_path, record):
    written = benches.write(DESIGN, tmp_path, record=RECORD)
    for path in written:
        text = path.read_text()
        assert f".param vcm   = {record['vcm_v']:g}\n" in text, path.name
        assert f"* VCM {record['vcm_v']:g} V is the design's input common mode" in text, path.name
    assert plots.bench_vcm(tmp_path / "loop.sp") == pytest.approx(record["vcm_v"])
    assert verify.record_vcm(RECORD) == pytest.approx(record["vcm_v"])


@pytest.mark.parametrize("line", ["", ".param vcm   = high\n", ".param vcm   = -0.8\n"])
def test_pictures_refuse_a_loop_bench_without_a_usable_vcm(tmp_path, line):
    bench = tmp_path / "loop.sp"
    bench.write_text(re.sub(r"^\.param vcm .*\n", line, (ROOT / "benches/loop.sp").read_text(),
                            flags=re.M))
    with pytest.raises(plots.PlotError, match="no .param vcm"):
        plots.bench_vcm(bench)
    with pytest.raises(plots.PlotError, match="cannot read the loop bench"):
        plots.bench_vcm(tmp_path / "none.sp")


@pytest.mark.parametrize("line", ['gain_points = ["ss_hot"]\n', 'gain_points = "ff_hot_114_low"\n',
                                  'gain_points = ["ff_hot_114_low", "ff_hot_114_low"]\n',
                                  'gain_points = ["nowhere"]\n'])
def test_gain_points_must_name_crossings_once(tmp_path, line):
    text, count = re.subn(r"^gain_points\s*=.*\n", line, DESIGN.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(sizing.SizingError, match=r"\[search\] gain_points must name crossings"):
        sizing.load_inputs(_design_copy(tmp_path, text))


@pytest.mark.parametrize("line", ['pm_points = ["tt"]\n', 'pm_points = "ff_hot_126_low"\n',
                                  'pm_points = ["ff_hot_126_low", "ff_hot_126_low"]\n',
                                  'pm_points = ["nowhere"]\n'])
def test_pm_points_must_name_crossings_once(tmp_path, line):
    text, count = re.subn(r"^pm_points\s*=.*\n", line, DESIGN.read_text(), flags=re.M)
    assert count == 1
    with pytest.raises(sizing.SizingError, match=r"\[search\] pm_points must name crossings"):
        sizing.load_inputs(_design_copy(tmp_path, text))


def test_squarelaw_baseline_needs_its_own_vcm(tmp_path):
    from launchsize import squarelaw
    head, table, bias = DESIGN.read_text().rpartition("\n[squarelaw.bias]\n")
    assert table and "\n[" not in bias, "[squarelaw.bias] is not the last table"
    bias, count = re.subn(r"^vcm_v\s*=.*\n", "", bias, flags=re.M)
    assert count == 1
    cut = head + table + bias
    with pytest.raises(squarelaw.SquareLawError, match=r"\[bias\] lacks vcm_v"):
        squarelaw.load_inputs(_design_copy(tmp_path, cut))
    with pytest.raises(verify.VerifyError, match=r"\[squarelaw.bias\] vcm_v is missing"):
        verify.squarelaw_comparison(_design_copy(tmp_path, cut), tmp_path / "none.json",
                                    tmp_path, tmp_path / "runs", jobs=1)
    # The baseline's VCM and the engine's start are read apart
    assert squarelaw.load_inputs(DESIGN).icmr_max == pytest.approx(0.95)


@pytest.mark.parametrize("vcm, message", [(None, "run.sh: VCM is not set"),
                                          ("high", "run.sh: VCM 'high' is not a voltage")])
def test_crossing_runs_refuse_a_missing_or_garbled_vcm(tmp_path, vcm, message):
    import os
    import subprocess
    from launchsize import tables
    environment = {key: value for key, value in os.environ.items() if key != "VCM"}
    environment.update(RUN_ROOT=str(tmp_path), PDK_ROOT=str(tables.pdk_root()))
    if vcm is not None:
        environment["VCM"] = vcm
    result = subprocess.run(["bash", str(ROOT / "doc/crossings/run.sh"), "tt", "27", "1.2", "nom"],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert message in result.stderr
    assert not list(tmp_path.rglob("ngspice.log"))
