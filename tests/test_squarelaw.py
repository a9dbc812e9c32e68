# ----------------------------------------------------------------------
# test_squarelaw.py    square-law procedure on the paper's numbers
# ----------------------------------------------------------------------
import json
import math
import re
import tomllib

import pytest

from launchsize import squarelaw
from launchsize.__main__ import main
from launchsize.squarelaw import SquareLawError, load_inputs, size

TABLE1 = "tests/cases/paper_table1.toml"
SPLIT = "tests/cases/table1_split.toml"
RAILS = ("vdd", "vss", "icmr_min", "icmr_max")


@pytest.fixture
def paper(root):
    return size(load_inputs(root / TABLE1))


def edited(case, path, **changes):
    """A case file with some values replaced, written to path."""
    text = case.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path.write_text(text)
    return path


def table1(root, tmp_path, **changes):
    """Table I with some values replaced, as a file in tmp_path."""
    return edited(root / TABLE1, tmp_path / "table1.toml", **changes)


def split(root, tmp_path, **changes):
    """The split-rail case with some values replaced, as a file in tmp_path."""
    return edited(root / SPLIT, tmp_path / "split.toml", **changes)


def close(value, expected, tolerance=1e-3):
    return math.isclose(value, expected, rel_tol=tolerance)


# ----------------------------------------------------------------------
# Figures of section IV on Table I
# ----------------------------------------------------------------------
def test_compensation_tail_and_input_gm(paper):
    assert paper.value("cc_min", "pF") == pytest.approx(0.44)
    assert paper.value("cc", "pF") >= 0.44
    assert paper.value("id5", "uA") == pytest.approx(30.0)
    assert round(paper.value("gm1", "uS"), 1) == 502.7


def test_load_condition_on_its_own(paper):
    # 2.2 x 502.65 uS x 2 pF / 1 pF
    load = paper.value("gm6_load", "uS")
    assert close(load, 2211.7, 1e-4), f"2.2 gm1 CL/Cc is {load:.1f} uS, not 2212 uS"


def test_zero_condition_on_its_own(paper):
    # 10 x 502.65 uS
    zero = paper.value("gm6_zero", "uS")
    assert close(zero, 5026.5, 1e-4), f"10 gm1 is {zero:.1f} uS, not 5027 uS"


def test_gm6_takes_the_greater_condition_in_both_orders():
    assert squarelaw.gm6_required({"gm6_zero": 5.0, "gm6_load": 2.0}) == ("gm6_zero", 5.0)
    assert squarelaw.gm6_required({"gm6_zero": 2.0, "gm6_load": 5.0}) == ("gm6_load", 5.0)
    assert squarelaw.gm6_required({"gm6_load": 5.0, "gm6_zero": 2.0}) == ("gm6_load", 5.0)
    with pytest.raises(SquareLawError):
        squarelaw.gm6_required({})


def test_aspect_ratios_against_hand_calculation(paper):
    # Hand calculation with K'n 270 uA/V2, K'p 70 uA/V2, VT 0.5 V:
    # gm1 = 2 pi 80 MHz 1 pF = 502.65 uS, ID1 = 15 uA
    # (W/L)1 = 502.65u^2 / (2 270u 15u)                    = 31.19
    # (W/L)3 = 2 15u / (70u (1.8 - 1.6 - 0.5 + 0.5)^2)     = 10.71
    # VOV1   = sqrt(2 15u / (270u 31.19))                  = 59.68 mV
    # VDS5   = 0.9 - 0.05968 - 0.5                         = 0.3403 V
    # (W/L)5 = 2 30u / (270u 0.3403^2)                     = 1.919
    # gm4    = sqrt(2 70u 10.71 15u)                       = 150.0 uS
    # gm6    = 10 gm1                                      = 5026.5 uS
    # (W/L)6 = 10.71 5026.5 / 150.0                        = 358.9
    # ID6    = 5026.5u^2 / (2 70u 358.9)                   = 502.7 uA
    # (W/L)7 = 1.919 502.7 / 30                            = 32.15
    # (W/L)11 = 358.9 15 / 502.7                           = 10.71
    # (W/L)9 = 1.919 15 / 30                               = 0.9594
    # (W/L)8 = 1/3 sqrt(1 358.9 502.7 / 15)                = 36.56
    expected = {
        "wl1": 31.19, "wl3": 10.71, "vds5_sat": 0.3403, "wl5": 1.919, "wl12": 1.919,
        "gm4": 150.0e-6, "wl6": 358.9, "id6": 502.7e-6, "wl7": 32.15, "wl11": 10.71,
        "wl10": 1.0, "wl9": 0.9594, "wl8": 36.56,
    }
    for name, value in expected.items():
        assert close(paper.si(name), value, 2e-3), f"{name}: {paper.si(name)} against {value}"


def test_nulling_resistance_both_ways(paper):
    # Zero on p2: Rz = (1 + 2) / 5026.5 uS = 596.8 ohm, and M8 from equation 18
    # at VSG8 - |VT| = sqrt(2 15u / 70u) = 0.6547 V: 1 / (70u 36.56 0.6547)
    assert close(paper.value("rz", "ohm"), 596.8)
    assert close(paper.value("rz_eq18", "ohm"), 1 / (70e-6 * 36.56 * 0.6547))
    assert close(paper.value("rz_gm6"), 3.0)


def test_gain_and_power_against_hand_calculation(paper):
    # Av = 2 502.65u 5026.5u / (30u 502.7u 0.2^2) = 8378, 78.46 dB
    assert close(paper.value("av"), 8378, 1e-3)
    assert paper.value("av_db", "dB") == pytest.approx(78.46, abs=0.01)
    # (30 + 502.7) uA 1.8 V; the paper's Table II gives 0.96 mW for its Miller design
    assert paper.value("pdiss", "mW") == pytest.approx(0.9588, abs=1e-3)
    assert paper.checks[0].met


def test_second_stage_is_balanced(paper):
    # Equal overdrive in M4 and M6: 2 ID4 / gm4 = 2 ID6 / gm6 = 0.2 V
    assert 2 * 15e-6 / paper.si("gm4") == pytest.approx(0.2)
    assert 2 * paper.si("id6") / paper.si("gm6") == pytest.approx(0.2)


# ----------------------------------------------------------------------
# Bounds just past each limit
# ----------------------------------------------------------------------
def test_cc_at_bound_passes(root, tmp_path):
    assert size(load_inputs(table1(root, tmp_path, cc_pf=0.44))).value("cc", "pF") == 0.44


def test_cc_just_below_bound_refused(root, tmp_path):
    with pytest.raises(SquareLawError, match="below 0.22 CL"):
        size(load_inputs(table1(root, tmp_path, cc_pf=0.438)))


def test_lower_icmr_just_above_m5_limit_passes(root, tmp_path):
    # 0.5 V + 59.68 mV leaves 10.3 mV for M5 at 0.57 V
    record = size(load_inputs(table1(root, tmp_path, icmr_min_v=0.57)))
    assert record.value("vds5_sat", "V") == pytest.approx(0.0103, abs=2e-4)


def test_lower_icmr_without_m5_saturation_refused(root, tmp_path):
    with pytest.raises(SquareLawError, match="M5 no saturation voltage"):
        size(load_inputs(table1(root, tmp_path, icmr_min_v=0.55)))


def test_upper_icmr_with_10_mv_for_m3_passes(root, tmp_path):
    # 1.8 - 1.6 - 0.69 + 0.5 = 10 mV
    record = size(load_inputs(table1(root, tmp_path, vtp_v=0.69)))
    assert record.value("vov3_max", "V") == pytest.approx(0.01)


def test_upper_icmr_without_m3_overdrive_refused(root, tmp_path):
    # 1.8 - 1.6 - 0.71 + 0.5 = -10 mV
    with pytest.raises(SquareLawError, match="M3 no overdrive"):
        size(load_inputs(table1(root, tmp_path, vtp_v=0.71)))


def test_gain_check_just_either_side_of_target(root, tmp_path):
    assert size(load_inputs(table1(root, tmp_path, gain_db=78.45))).checks[0].met
    assert not size(load_inputs(table1(root, tmp_path, gain_db=78.47))).checks[0].met


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------
def test_missing_file_refused(tmp_path):
    with pytest.raises(SquareLawError):
        load_inputs(tmp_path / "absent.toml")


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[targets\ncl_pf = \n")
    with pytest.raises(SquareLawError):
        load_inputs(path)


def test_missing_input_refused(root, tmp_path):
    path = table1(root, tmp_path)
    path.write_text(re.sub(r"^gbw_mhz.*\n", "", path.read_text(), flags=re.M))
    with pytest.raises(SquareLawError, match="lacks gbw_mhz"):
        load_inputs(path)


@pytest.mark.parametrize("key, value", [("cl_pf", -2), ("kn_ua_v2", 0), ("id10_ua", -15)])
def test_negative_or_zero_input_refused(root, tmp_path, key, value):
    with pytest.raises(SquareLawError, match="must be positive"):
        load_inputs(table1(root, tmp_path, **{key: value}))


@pytest.mark.parametrize("value", ['"fast"', "true", "nan"])
def test_garbled_value_refused(root, tmp_path, value):
    with pytest.raises(SquareLawError, match="not a number"):
        load_inputs(table1(root, tmp_path, slew_v_us=value))


def test_window_outside_rails_refused(root, tmp_path):
    with pytest.raises(SquareLawError, match="ICMR\\(\\+\\) 1.9 V is above VDD 1.8 V"):
        load_inputs(table1(root, tmp_path, icmr_max_v=1.9))


def test_unknown_key_refused(root, tmp_path):
    path = table1(root, tmp_path)
    path.write_text(path.read_text().replace("[bias]\n", "[bias]\nid9_ua = 3\n"))
    with pytest.raises(SquareLawError, match="unknown keys id9_ua"):
        load_inputs(path)


def test_wrong_kit_refused(root, tmp_path):
    path = table1(root, tmp_path)
    path.write_text('kit = "nokit"\n' + path.read_text())
    with pytest.raises(SquareLawError, match="unknown kit 'nokit'"):
        load_inputs(path)


# ----------------------------------------------------------------------
# Split rails
# ----------------------------------------------------------------------
def test_split_rails_against_hand_calculation(root):
    record = size(load_inputs(root / SPLIT))
    assert (record.inputs.vss, record.inputs.icmr_min) == (-0.9, -0.1)
    assert record.as_dict()["inputs"]["vss"] == -0.9

    # VDS5   = -0.1 + 0.9 - 0.05968 - 0.5                  = 0.2403 V
    # (W/L)5 = 2 30u / (270u 0.2403^2)                     = 3.848
    # VOV3   = 0.9 - 0.6 - 0.5 + 0.5                       = 0.3 V
    # (W/L)3 = 2 15u / (70u 0.3^2)                         = 4.762
    # ID6    = 5026.5u 100u / (2 70u 4.762)                = 754.0 uA
    # Pdiss  = (30 + 754.0) uA 1.8 V                       = 1.411 mW
    assert close(record.value("vds5_sat", "V"), 0.2403)
    assert close(record.si("wl5"), 3.848)
    assert close(record.value("vov3_max", "V"), 0.3)
    assert close(record.si("wl3"), 4.762)
    assert close(record.value("id6", "uA"), 754.0)
    assert close(record.value("pdiss", "mW"), 1.411)


def test_equation_9_takes_icmr_from_vss(root, tmp_path):
    # VSS alone moves to -0.3 V: 0.9 + 0.3 - 0.05968 - 0.5 = 0.6403 V
    # (W/L)5 = 2 30u / (270u 0.6403^2) = 0.5420; Pdiss = 532.7 uA 2.1 V = 1.119 mW
    record = size(load_inputs(table1(root, tmp_path, vss_v=-0.3)))
    assert close(record.value("vds5_sat", "V"), 0.6403)
    assert close(record.si("wl5"), 0.5420)
    assert close(record.value("pdiss", "mW"), 1.119)


def flat(node, path=()):
    """{path: leaf} of a record as written."""
    if isinstance(node, dict):
        return {key: leaf for name, child in node.items()
                for key, leaf in flat(child, path + (name,)).items()}
    if isinstance(node, list):
        return {key: leaf for index, child in enumerate(node)
                for key, leaf in flat(child, path + (index,)).items()}
    return {path: node}


@pytest.mark.parametrize("shift", [0.9, -1.0])
def test_split_rails_equal_the_case_raised(root, tmp_path, shift):
    # 0.9 V is -VSS, which puts VSS at 0 V; -1.0 V puts VDD below 0 V as well
    targets = tomllib.loads((root / SPLIT).read_text())["targets"]
    raised = edited(root / SPLIT, tmp_path / "raised.toml",
                    **{f"{name}_v": repr(targets[f"{name}_v"] + shift) for name in RAILS})
    low = size(load_inputs(root / SPLIT))
    high = size(load_inputs(raised))
    assert high.inputs.vss == pytest.approx(-0.9 + shift, abs=1e-12)

    lows, highs = flat(low.as_dict()), flat(high.as_dict())
    assert lows.keys() == highs.keys()
    figures = [key for key in lows if key[0] == "steps" and key[-1] == "value"]
    assert len(figures) == sum(len(step.figures) for step in low.steps) > 30
    numbers = 0
    for key, value in lows.items():
        other = highs[key]
        if key == ("inputs", "name"):
            assert (value, other) == ("table1_split", "raised")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            assert value == other, key
        else:
            if key[0] == "inputs" and key[1] in RAILS:
                value += shift
            assert math.isclose(value, other, rel_tol=1e-9), f"{key}: {value} against {other}"
            numbers += 1
    assert numbers > len(figures)


@pytest.mark.parametrize("key, value, message", [
    ("icmr_min_v", -0.901, r"ICMR\(-\) -0.901 V is below VSS -0.9 V"),
    ("icmr_max_v", 0.901, r"ICMR\(\+\) 0.901 V is above VDD 0.9 V"),
])
def test_window_1_mv_outside_a_rail_refused(root, tmp_path, key, value, message):
    with pytest.raises(SquareLawError, match=message):
        load_inputs(split(root, tmp_path, **{key: value}))


def test_window_1_mv_inside_the_upper_rail_accepted(root, tmp_path):
    # 0.9 - 0.899 - 0.5 + 0.5 = 1 mV for M3
    record = size(load_inputs(split(root, tmp_path, icmr_max_v=0.899)))
    assert record.value("vov3_max", "V") == pytest.approx(0.001)


def test_window_1_mv_inside_the_lower_rail_accepted(root, tmp_path):
    # The window is taken, and 1 mV above VSS is then too low for M5 by equation 9
    inputs = load_inputs(split(root, tmp_path, icmr_min_v=-0.899))
    assert inputs.icmr_min == -0.899
    with pytest.raises(SquareLawError, match="over VSS -0.9 V leaves M5 no saturation voltage"):
        size(inputs)


@pytest.mark.parametrize("vdd", [-0.9, -0.901])
def test_vdd_at_or_below_vss_refused(root, tmp_path, vdd):
    with pytest.raises(SquareLawError, match=f"VDD {vdd} V is not above VSS -0.9 V"):
        load_inputs(split(root, tmp_path, vdd_v=vdd))


@pytest.mark.parametrize("low, high", [(0.3, 0.3), (0.6, -0.1)])
def test_window_not_rising_refused(root, tmp_path, low, high):
    with pytest.raises(SquareLawError, match=f"ICMR\\(-\\) {low} V is not below"):
        load_inputs(split(root, tmp_path, icmr_min_v=low, icmr_max_v=high))


def test_missing_vss_refused(root, tmp_path):
    path = split(root, tmp_path)
    path.write_text(re.sub(r"^vss_v.*\n", "", path.read_text(), flags=re.M))
    with pytest.raises(SquareLawError, match="lacks vss_v"):
        load_inputs(path)


@pytest.mark.parametrize("value", ['"-0.9"', "true", "nan", "-inf"])
def test_garbled_vss_refused(root, tmp_path, value):
    with pytest.raises(SquareLawError, match="vss_v is not a number"):
        load_inputs(split(root, tmp_path, vss_v=value))


# ----------------------------------------------------------------------
# The amplifier's own targets at 1.2 V
# ----------------------------------------------------------------------
def test_design_targets_come_from_the_limits(root):
    inputs = load_inputs(root / "designs" / "opamp.toml")
    assert inputs.kit == "sky130"
    assert inputs.vdd == pytest.approx(1.2)
    assert inputs.gbw == pytest.approx(21e6)          # 20 MHz and 5%
    assert inputs.slew == pytest.approx(20e6)         # twice 10 V/us
    assert (inputs.icmr_min, inputs.icmr_max) == pytest.approx((0.75, 0.95))
    assert inputs.gain_db == pytest.approx(61.0)
    assert inputs.idd_max == pytest.approx(250e-6)


def test_design_at_one_point_against_hand_calculation(root):
    record = size(load_inputs(root / "designs" / "opamp.toml"))
    # ID5 = 20 V/us 2.2 pF = 44 uA; gm1 = 2 pi 21 MHz 2.2 pF = 290.3 uS
    assert record.value("id5", "uA") == pytest.approx(44.0)
    assert record.value("gm1", "uS") == pytest.approx(290.28, abs=0.01)
    # (W/L)3 = 2 22u / (70u 0.25^2) = 10.06
    assert close(record.si("wl3"), 10.057)
    # IDD = 44 + 362.9 + 10 + 10 uA misses the supply row
    supply = record.checks[1]
    assert (supply.name, supply.met) == ("supply current", False)
    assert supply.value == pytest.approx(426.9, abs=0.1)


def design_copy(root, tmp_path, old="", new=""):
    """designs/opamp.toml beside a copy of the locked limits with old replaced by new."""
    limits = tmp_path / "opamp.limits.toml"
    limits.write_text((root / "signoff" / "opamp.limits.toml").read_text().replace(old, new))
    design = tmp_path / "opamp.toml"
    text = (root / "designs" / "opamp.toml").read_text()
    design.write_text(text.replace('"signoff/opamp.limits.toml"', f'"{limits}"'))
    return design


def test_design_with_wrong_kit_in_limits_refused(root, tmp_path):
    design = design_copy(root, tmp_path, 'kit  = "sky130"', 'kit  = "nokit"')
    with pytest.raises(SquareLawError, match="unknown kit 'nokit'"):
        load_inputs(design)


def test_design_with_limits_lacking_a_row_refused(root, tmp_path):
    design = design_copy(root, tmp_path, 'name    = "slew_rate"', 'name = "slope"')
    with pytest.raises(SquareLawError, match="no spec row named slew_rate"):
        load_inputs(design)


def test_design_with_limits_without_corners_refused(root, tmp_path):
    design = design_copy(root, tmp_path, "[[corner]]", "[[other]]")
    with pytest.raises(SquareLawError, match="no \\[\\[corner\\]\\] tables"):
        load_inputs(design)


def test_design_margin_at_one_passes_and_below_refused(root, tmp_path):
    design = design_copy(root, tmp_path)
    original = design.read_text()
    design.write_text(original.replace("ugf          = 1.05", "ugf          = 1.0"))
    assert load_inputs(design).gbw == pytest.approx(20e6)
    design.write_text(original.replace("ugf          = 1.05", "ugf          = 0.99"))
    with pytest.raises(SquareLawError, match="would ease its limit"):
        load_inputs(design)


def test_supply_not_above_ground_refused(root, tmp_path):
    with pytest.raises(SquareLawError, match="not above VSS"):
        load_inputs(table1(root, tmp_path, vss_v=1.8))


def test_design_with_missing_limits_refused(root, tmp_path):
    design = design_copy(root, tmp_path)
    (tmp_path / "opamp.limits.toml").unlink()
    with pytest.raises(SquareLawError):
        load_inputs(design)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_prints_table_and_writes_record(root, tmp_path, capsys):
    assert main(["squarelaw", str(root / TABLE1), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^\s+3\s+\(5\)\s+gm1 = 2 pi GBW Cc\s+502\.7\s+uS$", printed, re.M)
    record = json.loads((tmp_path / "paper_table1.json").read_text())
    figures = {figure["name"]: figure for step in record["steps"] for figure in step["figures"]}
    assert figures["id5"]["value"] == pytest.approx(30.0) and figures["id5"]["unit"] == "uA"
    assert figures["wl5"]["equation"] == "(8)"
    assert [step["step"] for step in record["steps"]] == [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 15, 16]


def test_command_refuses_with_status_2(root, tmp_path, capsys):
    path = table1(root, tmp_path, cc_pf=0.2)
    assert main(["squarelaw", str(path), "--out", str(tmp_path)]) == 2
    assert "below 0.22 CL" in capsys.readouterr().err
    assert not (tmp_path / "table1.json").exists()
