# ----------------------------------------------------------------------
# test_extracted.py    predictions against the extracted netlist's figures
# ----------------------------------------------------------------------
import csv
import math
from pathlib import Path

import pytest

from launchsize import extracted
from launchsize.__main__ import main
from launchsize.extracted import Comparison
from launchsize.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
CONFIG = ROOT / "signoff/opamp.toml"

# Four columns of build/design/predicted.csv from `make size` on commit e1ade21
PREDICTED = ROOT / "tests/cases/extracted_predicted.csv"

# build/signoff/opamp/spec/values.csv of `signoff run signoff/opamp.toml
# --only pex,spec -j 3` on commit e1ade21, trimmed: cmrr, slew_rate, psrr
# and supply_current beyond tt dropped
VALUES = ROOT / "tests/fixtures/signoff_values.csv"

LOCKED = ("tt", "ss_hot", "ff_cold", "tt_cold", "tt_hot", "ss_room")


def predictions():
    with PREDICTED.open(newline="") as handle:
        return {row["point"]: row for row in csv.DictReader(handle)}


def lines():
    return VALUES.read_text().splitlines(keepends=True)


def place(line):
    return next(csv.reader([line]))[:2]


def set_value(text_lines, row, where, *values):
    """The lines of one row and place replaced by one line per value."""
    found = [index for index, line in enumerate(text_lines) if place(line) == [row, where]]
    assert found, f"no {row} at {where} in the fixture"
    kept = [line for index, line in enumerate(text_lines) if index not in found]
    unit = next(csv.reader([text_lines[found[0]]]))[3]
    new = [f"{row},{where},{value!r},{unit},layout\n" for value in values]
    return kept[:found[0]] + new + kept[found[0]:]


def run_check(tmp_path, text_lines=None, predicted=PREDICTED):
    values = tmp_path / "values.csv"
    values.write_text("".join(lines() if text_lines is None else text_lines))
    return extracted.check(DESIGN, CONFIG, values, predicted, tmp_path / "out")


def found(comparisons, row, where):
    matches = [item for item in comparisons if (item.row, item.where) == (row, where)]
    assert len(matches) == 1
    return matches[0]


def measured_for(column, guess, target):
    """The measurement that puts prediction over measurement at target."""
    if column == "gain_db":
        return guess - 20 * math.log10(target)
    return guess / target


# ----------------------------------------------------------------------
# The run of commit e1ade21
# ----------------------------------------------------------------------
def test_fixture_compares_every_locked_corner_and_crossing(tmp_path):
    comparisons, left, others, path = run_check(tmp_path)
    assert len(comparisons) == 4 * len(LOCKED) + 6
    assert left == []
    assert others == ["area", "offset_sigma", "supply_current"]
    assert all(item.verdict == "pass" for item in comparisons)
    with path.open(newline="") as handle:
        written = list(csv.DictReader(handle))
    assert len(written) == len(comparisons)
    assert {row["point"] for row in written} >= set(LOCKED)


@pytest.mark.parametrize("row, where, point", [
    ("phase_margin_fast_hot", "ff_cold temp=125 vdd=1.26", "ff_hot_126_low"),
    ("phase_margin_fast_hot", "ff_cold temp=125 vdd=1.14", "ff_hot_114_low"),
    ("dc_gain_fast_hot", "ff_cold temp=125 vdd=1.14", "ff_hot_114_low"),
    ("phase_margin_slow_cold", "ss_room temp=-40 vdd=1.14", "ss_cold_114"),
    ("phase_margin_slow_cold", "ss_room temp=-40 vdd=1.26", "ss_cold_126"),
])
def test_crossing_rows_meet_the_engines_crossing(tmp_path, row, where, point):
    comparisons, _, _, _ = run_check(tmp_path)
    assert found(comparisons, row, where).point == point


def test_gain_ratio_against_a_hand_calculation(tmp_path):
    # 68.4497 dB predicted, 67.9608 dB measured: 0.4889 dB, 10^0.024445 = 1.0579 V/V
    comparisons, _, _, _ = run_check(tmp_path)
    item = found(comparisons, "dc_gain", "tt")
    assert (item.predicted, item.measured) == (68.4497, 67.9608)
    assert item.ratio == pytest.approx(1.0579, abs=2e-4)


def test_gain_ratio_of_6_db_is_two_not_six(tmp_path):
    # 68 dB predicted, 62 dB measured: 10^(6/20) = 1.99526 V/V
    text = set_value(lines(), "dc_gain", "ss_room", 62.0)
    table = PREDICTED.read_text().replace("ss_room,yes,ss,27,1.2,nom,,67.9832,",
                                          "ss_room,yes,ss,27,1.2,nom,,68.0,")
    predicted = tmp_path / "predicted.csv"
    predicted.write_text(table)
    comparisons, _, _, _ = run_check(tmp_path, text, predicted)
    item = found(comparisons, "dc_gain", "ss_room")
    assert item.ratio == pytest.approx(1.99526, abs=1e-4)
    assert item.verdict == "pass"


def test_ugf_ratio_against_a_hand_calculation(tmp_path):
    # 21.0196 MHz predicted over 19.4898 MHz measured = 1.0785
    comparisons, _, _, _ = run_check(tmp_path)
    assert found(comparisons, "unity_gain_frequency", "ss_hot").ratio == pytest.approx(1.0785,
                                                                                        abs=1e-4)


# ----------------------------------------------------------------------
# Each bound just past on both sides
# ----------------------------------------------------------------------
@pytest.mark.parametrize("target, verdict", [(0.49, "fail"), (0.51, "pass"),
                                             (1.99, "pass"), (2.01, "fail")])
@pytest.mark.parametrize("row, where, column", [
    ("dc_gain", "tt_hot", "gain_db"),
    ("unity_gain_frequency", "ss_hot", "ugf_mhz"),
    ("phase_margin", "ff_cold", "pm_deg"),
    ("phase_margin_fast_hot", "ff_cold temp=125 vdd=1.26", "pm_deg"),
    ("input_noise", "tt_cold", "noise_nv"),
])
def test_ratio_just_inside_and_outside_each_bound(tmp_path, capsys, row, where, column, target,
                                                  verdict):
    comparisons, _, _, _ = run_check(tmp_path)
    guess = found(comparisons, row, where).predicted
    text = set_value(lines(), row, where, measured_for(column, guess, target))
    values = tmp_path / "values.csv"
    values.write_text("".join(text))
    comparisons, _, _, _ = run_check(tmp_path, text)
    item = found(comparisons, row, where)
    assert item.ratio == pytest.approx(target, rel=1e-9)
    assert item.verdict == verdict
    assert [other.verdict for other in comparisons if other is not item] == \
        ["pass"] * (len(comparisons) - 1)

    status = main(["verify", str(DESIGN), "--config", str(CONFIG), "--extracted", str(values),
                   "--predicted", str(PREDICTED), "--out", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    assert status == (1 if verdict == "fail" else 0)
    if verdict == "fail":
        assert f"extracted: FAIL {item.figure} at {where}: " in printed
        assert printed.splitlines()[-1].startswith("extracted: FAIL, 1 of 30 comparisons")
    else:
        assert printed.splitlines()[-1].startswith("extracted: PASS, 30 of 30 comparisons")


def test_a_negative_phase_margin_fails(tmp_path):
    text = set_value(lines(), "phase_margin", "tt_hot", -5.0)
    comparisons, _, _, _ = run_check(tmp_path, text)
    assert found(comparisons, "phase_margin", "tt_hot").verdict == "fail"


# ----------------------------------------------------------------------
# Worst of two printings, least and greatest ratio
# ----------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(0.8, 1.22), (1.22, 0.8)])
def test_the_printing_farthest_from_the_prediction_is_compared(tmp_path, first, second):
    guess = float(predictions()["tt"]["pm_deg"])
    text = set_value(lines(), "phase_margin", "tt", guess / first, guess / second)
    comparisons, _, _, _ = run_check(tmp_path, text)
    item = found(comparisons, "phase_margin", "tt")
    assert item.printed == 2
    assert item.ratio == pytest.approx(0.8)
    assert item.measured == pytest.approx(guess / 0.8)


@pytest.mark.parametrize("first, second", [(0.45, 2.2), (2.2, 0.45)])
def test_printings_on_both_sides_take_the_farther(tmp_path, first, second):
    guess = float(predictions()["tt"]["pm_deg"])
    text = set_value(lines(), "phase_margin", "tt", guess / first, guess / second)
    comparisons, _, _, _ = run_check(tmp_path, text)
    assert found(comparisons, "phase_margin", "tt").ratio == pytest.approx(0.45)


def comparison(where, value):
    return Comparison("UGF", "unity_gain_frequency", where, where, "MHz", value, 1.0, value, "pass")


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_and_greatest_ratio_in_both_orders(order):
    values = {"tt": 0.9, "ss_hot": 1.3}
    items = [comparison(where, values[where]) for where in order]
    least, greatest = extracted.spread(items)
    assert (least.where, greatest.where) == ("tt", "ss_hot")
    lines_out, failed = extracted.report(items, [], [], "values.csv", "predicted.csv")
    assert not failed
    assert lines_out[-1].endswith("least ratio 0.900 (UGF at tt), greatest 1.300 (UGF at ss_hot)")


# ----------------------------------------------------------------------
# Schematic figures
# ----------------------------------------------------------------------
def test_a_schematic_only_file_is_refused(tmp_path, capsys):
    text = [line.replace(",layout", ",schematic") for line in lines()]
    with pytest.raises(VerifyError, match="every figure was measured on the schematic"):
        run_check(tmp_path, text)
    values = tmp_path / "values.csv"
    status = main(["verify", str(DESIGN), "--config", str(CONFIG), "--extracted", str(values),
                   "--predicted", str(PREDICTED), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "measured on the schematic" in capsys.readouterr().err


def test_a_corner_measured_on_the_schematic_only_fails(tmp_path):
    text = [line.replace(",layout", ",schematic") if line.startswith("dc_gain,tt_cold,") else line
            for line in lines()]
    with pytest.raises(VerifyError, match=r"no gain \(loop.gain_db\) at tt_cold measured on the "
                                          "extracted netlist"):
        run_check(tmp_path, text)


def test_a_crossing_on_the_schematic_only_is_listed(tmp_path):
    text = [line.replace(",layout", ",schematic") if line.startswith("dc_gain_fast_hot,") else line
            for line in lines()]
    comparisons, left, _, path = run_check(tmp_path, text)
    assert len(comparisons) == 4 * len(LOCKED) + 5
    assert [(item.row, item.reason) for item in left] == \
        [("dc_gain_fast_hot", "measured on the schematic only")]
    assert "not compared: measured on the schematic only" in path.read_text()


# ----------------------------------------------------------------------
# Places the engine does not predict
# ----------------------------------------------------------------------
@pytest.mark.parametrize("where, point, reason", [
    ("ff_cold temp=125 vdd=1.26", "ff_hot_126_low", ""),
    ("ss_room temp=-40 vdd=1.2", "ss_cold_120", ""),
    ("tt temp=27 vdd=1.2", "tt", ""),
    ("tt temp=60", None, "no crossing of the design at tt, 60 C, 1.2 V, nom R and C"),
    ("tt cload=4p", None, "the engine predicts no point with cload set"),
    ("tt sample 3", None, "a mismatch sample, which the engine does not predict"),
])
def test_places_and_the_engines_points(where, point, reason):
    corners, crossings = extracted.design_points(DESIGN)
    assert extracted.find_point(where, corners, crossings) == (point, reason)


def test_a_crossing_the_design_lacks_is_listed(tmp_path, capsys):
    text = lines() + ["phase_margin_fast_hot,ff_cold temp=85 vdd=1.26,61.0,deg,layout\n"]
    values = tmp_path / "values.csv"
    values.write_text("".join(text))
    status = main(["verify", str(DESIGN), "--config", str(CONFIG), "--extracted", str(values),
                   "--predicted", str(PREDICTED), "--out", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    assert status == 0
    assert ("extracted: not compared: PM phase_margin_fast_hot at ff_cold temp=85 vdd=1.26, "
            "no crossing of the design at ff, 85 C, 1.26 V, low R and C") in printed


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
def test_a_missing_values_file_fails(tmp_path, capsys):
    with pytest.raises(VerifyError, match="no values file"):
        extracted.check(DESIGN, CONFIG, tmp_path / "none.csv", PREDICTED, tmp_path)
    status = main(["verify", str(DESIGN), "--config", str(CONFIG),
                   "--extracted", str(tmp_path / "none.csv"), "--predicted", str(PREDICTED),
                   "--out", str(tmp_path / "out")])
    assert status == 2
    assert "none.csv: no values file" in capsys.readouterr().err
    assert not (tmp_path / "out/extracted.csv").exists()


@pytest.mark.parametrize("bad, match", [
    ("dc_gain,tt_hot,62.78x,dB,layout\n", r"line 6 \(dc_gain at tt_hot\) has value '62.78x'"),
    ("dc_gain,tt_hot,,dB,layout\n", r"line 6 \(dc_gain at tt_hot\) has value ''"),
    ("dc_gain,tt_hot,nan,dB,layout\n", r"line 6 \(dc_gain at tt_hot\) has value 'nan'"),
    ("dc_gain,,62.78,dB,layout\n", r"line 6 \(dc_gain\) names no corner"),
    (",tt_hot,62.78,dB,layout\n", "line 6 names no row"),
    ("dc_gain,tt_hot,62.78,dB\n", "line 6 has the wrong count of fields"),
    ("dc_gain,tt_hot,62.78,V,layout\n", r"line 6 \(dc_gain at tt_hot\) is in 'V', not dB"),
    ("dc_gain,tt_hot,62.78,dB,extracted\n", "line 6 .* has netlist 'extracted'"),
    ("dc_gains,tt_hot,62.78,dB,layout\n", "line 6: row dc_gains is in no spec"),
    ("dc_gain,tt_hot temp,62.78,dB,layout\n", r"line 6 \(dc_gain\) where 'tt_hot temp'"),
    ("dc_gain,hot,62.78,dB,layout\n", "line 6 .* hot is no locked corner"),
])
def test_a_garbled_line_is_named(tmp_path, bad, match):
    text = lines()
    assert text[5].startswith("dc_gain,tt_hot,")
    text[5] = bad
    with pytest.raises(VerifyError, match=match):
        run_check(tmp_path, text)


@pytest.mark.parametrize("text, match", [
    ("", "the header lacks row, where, value, unit, netlist"),
    ("row,where,value,unit\ndc_gain,tt,60,dB\n", "the header lacks netlist"),
    ("row,where,value,unit,netlist\n", "no rows"),
])
def test_an_empty_or_headless_file_fails(tmp_path, text, match):
    with pytest.raises(VerifyError, match=match):
        run_check(tmp_path, [text])


@pytest.mark.parametrize("row, corner, short, figure", [
    ("dc_gain", "tt_cold", "gain", "loop.gain_db"),
    ("unity_gain_frequency", "ss_hot", "UGF", "loop.ugf_mhz"),
    ("phase_margin", "ss_room", "PM", "loop.pm_deg"),
    ("input_noise", "tt", "noise", "noise.vn_100k_nv"),
])
def test_a_locked_corner_without_a_figure_fails(tmp_path, row, corner, short, figure):
    text = [line for line in lines() if place(line) != [row, corner]]
    with pytest.raises(VerifyError, match=rf"no {short} \({figure}\) at {corner} measured"):
        run_check(tmp_path, text)


@pytest.mark.parametrize("point", ["tt_hot", "ff_hot_126_low"])
def test_a_missing_predicted_row_fails(tmp_path, point):
    table = "".join(line for line in PREDICTED.read_text().splitlines(keepends=True)
                    if not line.startswith(f"{point},"))
    predicted = tmp_path / "predicted.csv"
    predicted.write_text(table)
    with pytest.raises(VerifyError, match=f"no prediction at {point}"):
        run_check(tmp_path, None, predicted)


def test_a_garbled_prediction_fails(tmp_path):
    predicted = tmp_path / "predicted.csv"
    predicted.write_text(PREDICTED.read_text().replace(",25.8346,", ",25.8x,"))
    with pytest.raises(VerifyError, match="garbled ugf_mhz at tt: '25.8x'"):
        run_check(tmp_path, None, predicted)


def test_a_missing_predictions_file_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot read the predictions"):
        run_check(tmp_path, None, tmp_path / "none.csv")


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------
def test_a_configuration_without_the_design_limits_fails(tmp_path):
    config = tmp_path / "signoff/other.toml"
    config.parent.mkdir()
    config.write_text('include = "signoff/other.limits.toml"\n')
    with pytest.raises(VerifyError, match="does not include .*opamp.limits.toml"):
        extracted.spec_rows(DESIGN, config)


def test_a_row_in_another_unit_than_the_engines_fails(tmp_path):
    config = tmp_path / "signoff/other.toml"
    config.parent.mkdir()
    config.write_text(f'include = "{ROOT / "signoff/opamp.limits.toml"}"\n'
                      '[[spec]]\nname = "ugf_fast"\nfigure = "loop.ugf_mhz"\nmin = 20000\n'
                      'unit = "kHz"\n')
    with pytest.raises(VerifyError, match=r"ugf_fast \(loop.ugf_mhz\) is in 'kHz'"):
        extracted.spec_rows(DESIGN, config)


def test_rows_are_mapped_through_the_files():
    rows = extracted.spec_rows(DESIGN, CONFIG)
    assert rows["dc_gain"] == ("loop.gain_db", "dB")
    assert rows["input_noise"] == ("noise.vn_100k_nv", "nV/rtHz")
    assert rows["phase_margin_fast_hot"] == ("loop.pm_deg", "deg")
    assert rows["dc_gain_fast_hot"] == ("loop.gain_db", "dB")
