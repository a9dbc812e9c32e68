# ----------------------------------------------------------------------
# test_wiring_model.py    extracted wiring in the engine's loop model
# ----------------------------------------------------------------------
import copy
import json

import pytest

from launchsize import amplifier, sizing
from launchsize.wiring import WiringError, main, nulling_terminals, pairs, summary
from test_amplifier import inputs, model, sizes

EXCERPT = "tests/cases/extracted_excerpt.spice"
NULLING = "tests/cases/nulling_terminals.spice"


# ----------------------------------------------------------------------
# Pairs of the summary
# ----------------------------------------------------------------------
def test_pairs_by_hand(root):
    found = pairs(root / EXCERPT, ("VA", "VZ", "OUT"))
    assert found == pytest.approx({("VA", "ground"): 4.5, ("VA", "VZ"): 4.0,
                                   ("VZ", "OUT"): 6.0, ("VZ", "ground"): 3.0,
                                   ("OUT", "ground"): 20.0})


def test_nets_not_asked_count_as_ground(root):
    # OUT is left out, so its 6 fF to VZ is VZ's to ground, and its 20 fF
    # to the supplies joins ground to ground
    found = pairs(root / EXCERPT, ("VA", "VZ"))
    assert found == pytest.approx({("VA", "ground"): 4.5, ("VA", "VZ"): 4.0,
                                   ("VZ", "ground"): 9.0})


def test_pairs_keep_the_asked_order(root):
    found = pairs(root / EXCERPT, ("OUT", "VZ", "VA"))
    assert ("OUT", "VZ") in found and ("VZ", "VA") in found


def test_summary_reads_back_into_the_engine(root, tmp_path):
    found = pairs(root / EXCERPT, ("VA", "VZ", "OUT"))
    path = tmp_path / "wiring.toml"
    path.write_text(summary(found, EXCERPT, "hand-written excerpt"))
    wiring = sizing.load_wiring(path)
    assert wiring[("VZ", "OUT")] == pytest.approx(6e-15)
    assert wiring[("VA", "VSS")] == pytest.approx(4.5e-15)
    assert len(wiring) == len(found)


def test_summary_needs_every_loop_node(root, tmp_path, capsys):
    out = tmp_path / "wiring.toml"
    assert main([str(root / EXCERPT), "--nets", "VA", "--summary", str(out)]) == 2
    assert "no net X, TAIL, INN" in capsys.readouterr().err
    assert not out.exists()


# ----------------------------------------------------------------------
# Resistance in the nulling branches
# ----------------------------------------------------------------------
def test_terminals_by_hand(root):
    # M8: (200 + 250) and (150 + 200) ohm, mean 400; M13: 10 + 20 and 12 + 18;
    # the poly's heads 40 and 30 || 60
    assert nulling_terminals(root / NULLING) == pytest.approx({"M8": 400.0, "M13": 30.0, "RP": 60.0})


def test_terminals_of_the_nulling_devices_only(root, tmp_path):
    # A dummy of M8, a finger of M6 and a terminal no resistor touches count nothing
    text = (root / NULLING).read_text().replace("R6 va__t6 va 10\n", "")
    path = tmp_path / "excerpt.spice"
    path.write_text(text)
    assert nulling_terminals(path)["M13"] == pytest.approx((20 + 30) / 2)


@pytest.mark.parametrize("device, line", [("M8", "X0 "), ("M13", "X3 ")])
def test_terminals_need_m8_and_m13(root, tmp_path, device, line):
    kept = [text for text in (root / NULLING).read_text().splitlines()
            if not text.startswith((line, "X1 " if device == "M8" else "X4 "))]
    path = tmp_path / "excerpt.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(WiringError, match=f"no finger of {device} between VA"):
        nulling_terminals(path)


def test_terminals_read_back_into_the_engine(root, tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(summary(pairs(root / EXCERPT, ("VA", "VZ", "OUT")), EXCERPT, "excerpt",
                            nulling_terminals(root / NULLING)))
    assert sizing.load_terminals(path) == pytest.approx({"M8": 400.0, "M13": 30.0, "RP": 60.0})
    assert sizing.load_wiring(path)[("VZ", "OUT")] == pytest.approx(6e-15)


@pytest.mark.parametrize("body, words", [
    ('[terminal_ohm]\n"M9" = 1.0\n', "is not one of M8, M13, RP"),
    ('[terminal_ohm]\n"M8" = -0.1\n', "must not be negative"),
    ('[terminal_ohm]\n"M8" = "many"\n', "not a number"),
    ('terminal_ohm = 3\n', "is not a table"),
])
def test_garbled_terminals_refused(tmp_path, body, words):
    path = tmp_path / "wiring.toml"
    path.write_text(body)
    with pytest.raises(sizing.SizingError, match=words):
        sizing.load_terminals(path)


def test_summary_without_terminals_gives_none(root, tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(summary(pairs(root / EXCERPT, ("VA", "VZ", "OUT")), EXCERPT, "excerpt"))
    assert sizing.load_terminals(path) == {}


def test_branches_in_series_with_their_terminals():
    op = model("tt")
    fingers8, fingers13 = op.devices["M8"].device.fingers, op.devices["M13"].device.fingers
    g8, g13 = amplifier.nulling_branches(op, {"M8": 400.0, "M13": 30.0, "RP": 60.0})
    assert 1 / g8 == pytest.approx(1 / op.g8 + 400.0 / fingers8, rel=1e-12)
    heads = 60.0 if op.form == "series" else 0.0
    assert 1 / g13 == pytest.approx(1 / op.g13 + 30.0 / fingers13 + heads, rel=1e-12)
    assert amplifier.nulling_branches(op) == (op.g8, op.g13)


def test_terminals_equal_a_larger_rz_in_the_loop():
    # The loop with terminal resistance equals the loop whose M8 branch is
    # that much weaker, and a larger Rz lowers the zero
    op = model("tt")
    _, _, cl = inputs()
    cc = amplifier.mim_capacitance(sizes().cc_side, "nom")
    extra = 300.0
    wired = amplifier.loop_gain(op, cc, cl, terminals={"M8": extra * op.devices["M8"].device.fingers})
    weaker = copy.copy(op)
    weaker.g8 = 1 / (1 / op.g8 + extra)
    assert wired.pm == pytest.approx(amplifier.loop_gain(weaker, cc, cl).pm, abs=1e-9)
    assert wired.ugf > amplifier.loop_gain(op, cc, cl).ugf


# ----------------------------------------------------------------------
# Summary file refused
# ----------------------------------------------------------------------
@pytest.mark.parametrize("body, words", [
    ("", "no [capacitance_ff]"),
    ('[capacitance_ff]\n"VA" = 1.0\n', "not two nodes"),
    ('[capacitance_ff]\n"VA VQ" = 1.0\n', "not two nodes"),
    ('[capacitance_ff]\n"VA VA" = 1.0\n', "not two nodes"),
    ('[capacitance_ff]\n"VA ground" = "many"\n', "not a number"),
    ('[capacitance_ff]\n"VA ground" = -1.0\n', "must not be negative"),
    ('[capacitance_ff]\n"VA ground" = -0.01\n', "must not be negative"),
    ("[capacitance_ff\n", "wiring.toml"),
])
def test_garbled_summary_refused(tmp_path, body, words):
    path = tmp_path / "wiring.toml"
    path.write_text(body)
    with pytest.raises(sizing.SizingError, match=words.replace("[", r"\[")):
        sizing.load_wiring(path)


def test_rounded_coupling_read_as_zero(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text('[capacitance_ff]\n"X OUT" = 0.00\n"VA ground" = 0.01\n')
    assert sizing.load_wiring(path) == {("X", "OUT"): 0.0, ("VA", "VSS"): pytest.approx(1e-17)}


def test_missing_summary_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="absent.toml"):
        sizing.load_wiring(tmp_path / "absent.toml")


# ----------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------
def test_wiring_across_cc_equals_a_larger_cc():
    op = model("tt")
    _, _, cl = inputs()
    cc = amplifier.mim_capacitance(sizes().cc_side, "nom")
    extra = 150e-15
    wired = amplifier.loop_gain(op, cc, cl, wiring={("VZ", "OUT"): extra})
    larger = amplifier.loop_gain(op, cc + extra, cl)
    assert wired.ugf == pytest.approx(larger.ugf, rel=1e-9)
    assert wired.pm == pytest.approx(larger.pm, abs=1e-9)


def test_wiring_on_va_lowers_the_margin_in_either_order():
    op = model("tt")
    _, _, cl = inputs()
    cc = amplifier.mim_capacitance(sizes().cc_side, "nom")
    bare = amplifier.loop_gain(op, cc, cl)
    small = amplifier.loop_gain(op, cc, cl, wiring={("VA", "VSS"): 50e-15})
    large = amplifier.loop_gain(op, cc, cl, wiring={("VSS", "VA"): 200e-15})
    assert bare.pm > small.pm > large.pm
    assert amplifier.loop_gain(op, cc, cl, wiring={}).pm == pytest.approx(bare.pm, abs=1e-12)
