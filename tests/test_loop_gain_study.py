# ----------------------------------------------------------------------
# test_loop_gain_study.py    study 3, readers, rules and divider
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from launchsize import benches, simulate
from launchsize.studies import loop_gain
from launchsize.studies.loop_gain import Pair, StudyError
from tests.test_resistors import kit_ohms
from tests.test_tables import raw_plot

ROOT    = Path(__file__).resolve().parents[1]
VALUES  = {"vcm_v": 0.83, "ibias_ua": 10.0, "cl_pf": 2.0}
NETLIST = ROOT / "cells/miller_opamp.spice"


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# ----------------------------------------------------------------------
# Phase-margin reader
# ----------------------------------------------------------------------
def test_phase_margin_of_a_two_pole_loop():
    # Poles at 10 Hz and 10 MHz, the gain set so that abs(T) is 1 at 10 MHz:
    # PM = 180 - atan(1e6) - 45 = 45.0001 deg by hand
    frequency = np.logspace(0, 10, 1001)
    gain = math.sqrt(2) * math.sqrt(1 + 1e12)
    figures = loop_gain.loop_figures(frequency, two_pole(frequency, gain, 10.0, 10e6))
    assert figures["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(10.0, rel=0.01)
    first = abs(two_pole(frequency[0], gain, 10.0, 10e6))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(first), abs=0.01)
    assert figures["crossings"] == 1


def test_phase_margin_reads_a_wider_margin_too():
    # Second pole at 40 MHz: PM = 90 + atan(10 Hz/fu) - atan(fu/40 MHz)
    frequency = np.logspace(0, 10, 1001)
    gain = 1e6
    figures = loop_gain.loop_figures(frequency, two_pole(frequency, gain, 10.0, 40e6))
    unity = figures["ugf_mhz"] * 1e6
    assert abs(two_pole(unity, gain, 10.0, 40e6)) == pytest.approx(1, rel=0.01)
    expected = 90 + math.degrees(math.atan(10 / unity)) - math.degrees(math.atan(unity / 40e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("gain", [0.5, 1e9])
def test_a_loop_gain_that_never_crosses_unity_fails(gain):
    frequency = np.logspace(0, 10, 1001)
    loop = np.full(len(frequency), gain, dtype=complex)
    with pytest.raises(StudyError, match="never falls through 1"):
        loop_gain.loop_figures(frequency, loop, "test loop")


def test_a_loop_gain_on_a_garbled_scale_fails():
    with pytest.raises(StudyError, match="no rising frequency scale"):
        loop_gain.loop_figures([1.0, 1.0, 2.0], [10, 1, 0.1])
    with pytest.raises(StudyError, match="no rising frequency scale"):
        loop_gain.loop_figures([1.0, 2.0], [10, 1, 0.1])


def test_the_loop_gain_is_read_from_a_raw_file(tmp_path):
    frequency = np.logspace(0, 10, 1001)
    loop = two_pole(frequency, math.sqrt(2) * math.sqrt(1 + 1e12), 10.0, 10e6)
    path = tmp_path / "probe.raw"
    path.write_bytes(raw_plot("AC", ["frequency", "t"], list(zip(frequency, loop)), True))
    scale, read = loop_gain.read_vectors(path, ["t"])
    assert loop_gain.loop_figures(scale, read)["pm_deg"] == pytest.approx(45.0, abs=0.2)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(StudyError, match="garbled or missing raw file"):
        loop_gain.read_vectors(tmp_path / "none.raw", ["t"])


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nPlotname: AC\nthis is not a raw file\n")
    with pytest.raises(StudyError, match="garbled or missing raw file"):
        loop_gain.read_vectors(path, ["t"])


def test_a_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_plot("AC", ["frequency", "t"], [[1.0, 10], [2.0, 5]], True)[:-8])
    with pytest.raises(StudyError, match="cut short"):
        loop_gain.read_vectors(path, ["t"])


def test_a_raw_file_without_the_vector_fails(tmp_path):
    path = tmp_path / "other.raw"
    path.write_bytes(raw_plot("AC", ["frequency", "h"], [[1.0, 10], [2.0, 5]], True))
    with pytest.raises(StudyError, match="no vector 't'"):
        loop_gain.read_vectors(path, ["t"])


def test_a_raw_file_with_a_value_not_finite_fails(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_bytes(raw_plot("AC", ["frequency", "t"], [[1.0, 10], [2.0, complex("nan")]], True))
    with pytest.raises(StudyError, match="not finite"):
        loop_gain.read_vectors(path, ["t"])


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------
def test_the_largest_error_is_picked_in_either_order():
    # Probe below the broken loop at one point, above it at the other
    below = Pair("follower", "tt", probe=60.0, broken=62.5)
    above = Pair("gain4", "ss_hot", probe=70.0, broken=66.5)
    assert loop_gain.largest_error([below, above]) is above
    assert loop_gain.largest_error([above, below]) is above
    wider = Pair("gain4", "tt", probe=60.0, broken=64.0)
    assert loop_gain.largest_error([wider, above]) is wider
    assert loop_gain.largest_error([above, wider]) is wider


def test_no_points_to_judge_fails():
    with pytest.raises(StudyError, match="no points"):
        loop_gain.largest_error([])


@pytest.mark.parametrize("probe, broken, supported", [
    (70.0, 73.01, True),      # just past 3 deg, broken above
    (70.0, 66.99, True),      # just past 3 deg, broken below
    (70.0, 72.99, False),
    (70.0, 67.01, False),
    (59.9, 60.1, True),       # the broken loop passes 60 deg, the probe does not
    (60.1, 59.9, True),       # the reverse
    (60.0, 62.9, False),
])
def test_the_verdict_rule_at_its_edges(probe, broken, supported):
    pair = Pair("follower", "tt", probe, broken)
    assert bool(loop_gain.supporting([pair])) is supported


# ----------------------------------------------------------------------
# Second-order loop
# ----------------------------------------------------------------------
def test_peaking_and_overshoot_to_phase_margin_by_hand():
    # zeta = 0.5: Mp = 1/(2 0.5 sqrt(0.75)) = 1.15470, overshoot
    # exp(-pi 0.5/sqrt(0.75)) = 0.163033, PM = atan(1/sqrt(sqrt(1.25) - 0.5))
    # = atan(1.272020) = 51.827 deg
    assert loop_gain.zeta_from_peaking(1.1547005) == pytest.approx(0.5, abs=1e-4)
    assert loop_gain.zeta_from_overshoot(0.163033) == pytest.approx(0.5, abs=1e-4)
    assert loop_gain.pm_from_zeta(0.5) == pytest.approx(51.827, abs=0.01)


def test_no_peaking_or_overshoot_gives_a_bound():
    assert loop_gain.zeta_from_peaking(1.0) is None
    assert loop_gain.zeta_from_peaking(1.00005) is None
    assert loop_gain.zeta_from_peaking(0.99) is None
    assert loop_gain.zeta_from_overshoot(0.0) is None
    assert loop_gain.zeta_from_overshoot(5e-5) is None
    assert loop_gain.pm_from_zeta(math.sqrt(0.5)) == pytest.approx(65.53, abs=0.01)
    assert loop_gain.pm_from_zeta(loop_gain.zeta_from_overshoot(2e-4)) > 74
    peaking, overshoot = loop_gain.bounds()
    assert peaking == pytest.approx(65.3, abs=0.2)
    assert 74 < overshoot < 76.3


@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0])
def test_a_garbled_peaking_fails(value):
    with pytest.raises(StudyError, match="peaking"):
        loop_gain.zeta_from_peaking(value)


@pytest.mark.parametrize("value", [float("nan"), 1.0, 2.0])
def test_a_garbled_overshoot_fails(value):
    with pytest.raises(StudyError, match="overshoot"):
        loop_gain.zeta_from_overshoot(value)


def step_response(time_s, zeta, natural, at, size):
    """Step of a second-order closed loop, by its closed form."""
    after = np.clip(time_s - at, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * natural * after)
    response = 1 - decay * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2)
                            * np.sin(damped * after))
    return 0.8 + size * response


@pytest.mark.parametrize("size", [0.01, -0.01])
def test_the_overshoot_of_a_second_order_step(size):
    time_s = np.arange(0, 1e-6, 50e-12)
    v = step_response(time_s, 0.5, 2 * math.pi * 20e6, 100e-9, size)
    assert loop_gain.overshoot_of(time_s, v) == pytest.approx(0.163033, rel=0.01)


def test_a_step_that_has_not_settled_fails():
    time_s = np.arange(0, 200e-9, 50e-12)
    v = step_response(time_s, 0.1, 2 * math.pi * 20e6, 100e-9, 0.01)
    with pytest.raises(StudyError, match="not settled"):
        loop_gain.overshoot_of(time_s, v)


def test_a_record_that_misses_the_step_fails():
    time_s = np.arange(0, 50e-9, 50e-12)
    with pytest.raises(StudyError, match="does not span"):
        loop_gain.overshoot_of(time_s, np.full(len(time_s), 0.8))


def test_the_peaking_of_a_closed_loop():
    frequency = np.logspace(0, 10, 1001)
    # Closed loop of a second-order loop with zeta 0.5: Mp = 1.1547 by hand
    natural = 2 * math.pi * 10e6
    s = 2j * math.pi * frequency
    closed = natural ** 2 / (s ** 2 + natural * s + natural ** 2)
    assert loop_gain.peaking_of(frequency, closed) == pytest.approx(1.1547, rel=1e-3)


# ----------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------
def test_the_input_capacitance_from_the_operating_point_by_hand():
    # (263 + 10) fF (1 - 0.5) + (2 + 10) fF (1 + 0.5) + 25 fF = 136.5 + 18 + 25 = 179.5 fF
    op = {"cgs1": -263e-15, "cgso1": 10e-15, "cgd1": -2e-15, "cgdo1": 10e-15,
          "cgb1": -25e-15, "cgbo1": 0.0}
    assert loop_gain.input_capacitance(op, 0.5 + 0.1j, -0.5) == pytest.approx(179.5e-15, rel=1e-6)


def test_an_operating_point_without_a_capacitance_fails():
    op = {"cgs1": -263e-15, "cgso1": 10e-15, "cgd1": -2e-15, "cgdo1": 10e-15, "cgb1": -25e-15}
    with pytest.raises(StudyError, match="cgbo1"):
        loop_gain.input_capacitance(op, 0.5, -0.5)


# ----------------------------------------------------------------------
# Decks and their runs
# ----------------------------------------------------------------------
def test_the_follower_probe_is_the_signoff_probe():
    assert loop_gain.injection("out") == benches.double_injection()
    bench = (ROOT / "benches/loop.sp").read_text()
    for line in benches.double_injection().splitlines():
        assert line in bench


def test_the_gain4_probe_sits_between_the_tap_and_inn():
    deck = loop_gain.deck("gain4", "probe", VALUES)
    assert "Vprobe inn    fb  DC 0 AC 1" in deck
    assert "Iprobe 0      fb  DC 0 AC 0" in deck
    assert "let tv = -v(fb)/v(inn)" in deck
    assert "write probe.raw t" in deck


def test_the_broken_loop_servo_returns_the_ideal_ratio():
    deck = loop_gain.deck("gain4", "broken", VALUES)
    assert "ESERVO servo  ref    out ref 0.25" in deck
    assert "let t = -0.25*v(out)/v(inn)" in deck
    follower = loop_gain.deck("follower", "broken", VALUES, NETLIST)
    assert "ESERVO servo  ref    out ref 1" in follower
    assert "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo]" in follower


def test_decks_that_do_not_exist_fail():
    with pytest.raises(StudyError, match="gain4 only"):
        loop_gain.deck("follower", "loaded", VALUES)
    with pytest.raises(StudyError, match="no method"):
        loop_gain.deck("gain4", "shorted", VALUES)
    with pytest.raises(StudyError, match="no configuration"):
        loop_gain.deck("gain2", "probe", VALUES)
    with pytest.raises(StudyError, match="needs the netlist"):
        loop_gain.deck("follower", "broken", VALUES)


def test_the_divider_has_three_units_over_one():
    lines = loop_gain.divider("out", "fb", "ref", "RF").splitlines()
    assert len(lines) == 4
    assert len({line.split()[0] for line in lines}) == 4
    bottom = [line for line in lines if line.split()[2] == "ref"]
    assert [line.split()[1] for line in bottom] == ["fb"]
    assert loop_gain.BETA["gain4"] == 0.25


def test_the_tap_resistance_by_hand():
    # 30 kOhm over 10 kOhm: 7.5 kOhm
    assert loop_gain.tap_resistance(40e3) == pytest.approx(7.5e3)


def test_garbled_results_fail():
    with pytest.raises(StudyError, match="unparsed line"):
        loop_gain.parse_results("RESULT pm_deg = 61.2 deg\n")
    with pytest.raises(StudyError, match="printed twice"):
        loop_gain.parse_results("RESULT beta = 0.25\nRESULT beta = 0.25\n")
    with pytest.raises(StudyError, match="not a number"):
        loop_gain.parse_results("RESULT beta = quarter\n")


def test_the_divider_ratio_against_a_hand_calculation(tmp_path):
    # Resistance of each unit from its length in the netlist lines
    lines = [line.split() for line in loop_gain.divider("top", "tap", "ref", "RD").splitlines()]
    resistance = {line[0]: kit_ohms(float(line[5].split("=")[1])) for line in lines}
    bottom = sum(value for line, value in zip(lines, resistance.values()) if "ref" in line[1:3])
    total = sum(resistance.values())

    typical = simulate.condition("tt", "tt", 27, 1.2)
    simulate.run_deck(loop_gain.divider_deck(VALUES), NETLIST, typical, tmp_path)
    figures = loop_gain.parse_results((tmp_path / simulate.LOG).read_text())
    assert figures["beta"] == pytest.approx(bottom / total, rel=0.02)
    assert figures["rtotal"] == pytest.approx(total, rel=0.02)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def outcome(errors):
    """A made-up outcome of two points whose broken loops read errors[config]
    above the probe's 65 deg."""
    points = [simulate.condition("tt", "tt", 27, 1.2), simulate.condition("ss_hot", "ss", 125, 1.2)]
    rows = []
    for config in loop_gain.CONFIGS:
        for point in points:
            for method in ("probe", "broken", "loaded"):
                if method == "loaded" and (config != "gain4" or point.name != "tt"):
                    continue
                error = errors[config] if method == "broken" else 0.0
                figures = {"gain_db": 60.0, "ugf_mhz": 20.0, "pm_deg": 65.0 + error,
                           "crossings": 1, "pm_error_deg": error, "beta_dc": 0.25}
                if config == "follower" and method == "broken":
                    figures.update(cin_ff=200.0, cin_op_ff=201.0, tail_gain=0.4, x_gain=-0.4)
                run = loop_gain.Run(config, method, point, Path("."), "")
                rows.append((run, figures))
    closed = {config: {"gain": 1.0, "peaking": 1.0, "overshoot": 0.0, "pm_peaking": None,
                       "pm_overshoot": None} for config in loop_gain.CONFIGS}
    dividers = {point.name: {"beta": 0.25, "rtotal": 40e3} for point in points}
    return {"rows": rows, "points": points, "values": VALUES, "closed": closed,
            "dividers": dividers}


PROVENANCE = ("python3 -m launchsize.studies.loop_gain", "2026-12-26", "commit 0000000")


def test_the_report_names_a_supported_claim_and_its_largest_error():
    block = loop_gain.report_block(outcome({"follower": 2.0, "gain4": -3.5}), PROVENANCE)
    text = " ".join(block.split())
    assert "the claim is supported at 2 of 4 points (gain4 at tt, gain4 at ss_hot)" in text
    assert "largest error of the broken loop is -3.50 deg (gain4 at tt" in text
    assert text.startswith(loop_gain.BEGIN) and text.endswith(loop_gain.END)


def test_the_report_says_plainly_when_the_claim_is_not_supported():
    block = loop_gain.report_block(outcome({"follower": 2.5, "gain4": -1.0}), PROVENANCE)
    text = " ".join(block.split())
    assert "the claim is not supported" in text
    assert "largest error of the broken loop is +2.50 deg (follower at tt" in text


def test_a_report_without_its_generated_section_fails(tmp_path):
    path = tmp_path / "report.rst"
    path.write_text("Title\n=====\n\nNo generated section.\n")
    with pytest.raises(StudyError, match="no single generated section"):
        loop_gain.write_report("block", path)
    with pytest.raises(StudyError, match="cannot read the report"):
        loop_gain.write_report("block", tmp_path / "none.rst")
