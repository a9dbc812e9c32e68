# ----------------------------------------------------------------------
# test_wiring_model.py    extracted wiring in the engine's loop model
# ----------------------------------------------------------------------
import json

import pytest

from launchsize import amplifier, sizing
from launchsize.wiring import main, pairs, summary
from test_amplifier import inputs, model, sizes

EXCERPT = "tests/cases/extracted_excerpt.spice"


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
