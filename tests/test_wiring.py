# ----------------------------------------------------------------------
# test_wiring.py    reader of the extracted wiring capacitance
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

from launchsize.design import SIZES
from launchsize.layout.__main__ import main as layout
from launchsize.wiring import WiringError, main, resistance, terminals, wiring

EXCERPT  = "tests/cases/extracted_excerpt.spice"
VERDICTS = "tests/cases/extracted_verdicts.spice"
NETWORK  = "tests/cases/extracted_network.spice"

EXTRACT_TIMEOUT = 120


def rows_by_net(path, nets):
    return {row.net: row for row in wiring(path, nets)}


# ----------------------------------------------------------------------
# Sums on the hand-written excerpt
# ----------------------------------------------------------------------
def test_sums_by_hand(root):
    rows = rows_by_net(root / EXCERPT, ["VA", "VZ", "OUT"])

    # VA: 1.5 to VSS, 2.5 to VDD, 0.5 to the substrate, 4 to VZ; the 7 fF
    # between two nodes of VA is left out
    assert rows["VA"].ground_ff == pytest.approx(4.5)
    assert rows["VA"].total_ff == pytest.approx(8.5)

    # VZ: 3 to node 0, 4 to VA, 6 to OUT; the 9 fF inside VZ is left out
    assert rows["VZ"].ground_ff == pytest.approx(3.0)
    assert rows["VZ"].total_ff == pytest.approx(13.0)

    # OUT: 12 to VSS and 8 to VDD, both on continued lines, 6 to VZ
    assert rows["OUT"].ground_ff == pytest.approx(20.0)
    assert rows["OUT"].total_ff == pytest.approx(26.0)


def test_continuation_lines_read(root):
    text = (root / EXCERPT).read_text()
    assert "\n+ OUT VDD VSS" in text and "\n+ 1.2e-14" in text and "\n+ VDD 8e-15" in text
    assert rows_by_net(root / EXCERPT, ["OUT"])["OUT"].ground_ff == pytest.approx(20.0)


def test_names_compared_without_case(root):
    rows = rows_by_net(root / EXCERPT, ["va"])
    assert rows["va"].ground_ff == pytest.approx(4.5)


@pytest.mark.parametrize("net, ground, total, verdict", [
    ("ABOVE_TWICE", 80.1, 80.1, "more than twice"),
    ("BELOW_TWICE", 79.9, 79.9, "within"),
    ("ABOVE_HALF",  10.1, 10.1, "within"),
    ("BELOW_HALF",   9.9, 59.9, "under half"),
])
def test_verdict_at_the_bounds(root, net, ground, total, verdict):
    row = rows_by_net(root / VERDICTS, [net])[net]
    assert row.ground_ff == pytest.approx(ground)
    assert row.total_ff == pytest.approx(total)
    assert row.verdict == verdict


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_table_printed(root, capsys):
    assert main([str(root / EXCERPT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    found = {line.split()[0]: line.split()[1:] for line in lines[2:]}
    assert list(found) == ["VA", "VZ", "OUT"]
    assert found["VA"] == ["4.50", "8.50", "20", "to", "40", "under", "half"]
    assert found["OUT"] == ["20.00", "26.00", "20", "to", "40", "within"]


def test_missing_net_fails(root, capsys):
    assert main([str(root / EXCERPT), "--nets", "VA", "VP"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no net VP in excerpt" in printed.err


def test_net_without_capacitor_fails(root, tmp_path):
    text = (root / EXCERPT).read_text()
    path = tmp_path / "excerpt.spice"
    path.write_text(re.sub(r"^Cw[589] .*\n(\+.*\n)?", "", text, flags=re.MULTILINE))
    with pytest.raises(WiringError, match="net OUT of excerpt has no capacitor"):
        wiring(path, ["OUT"])


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "miller_opamp.spice")]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "No such file" in printed.err


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 VA__label0xn0 VSS 1.5e-15", "Cw0 VA__label0xn0 VSS 1.5e-1x5", "not a number of farads"),
    ("Cw6 VZ 0 3e-15", "Cw6 VZ 0 nan", "not a number of farads"),
    ("Cw6 VZ 0 3e-15", "Cw6 VZ 3e-15", "needs two nodes and a value"),
    (".ends excerpt", "", "has no .ends"),
], ids=["garbled", "nan", "short", "unclosed"])
def test_unreadable_netlist_fails(root, tmp_path, capsys, old, new, message):
    text = (root / EXCERPT).read_text()
    assert old in text
    path = tmp_path / "excerpt.spice"
    path.write_text(text.replace(old, new))
    assert main([str(path)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err


def test_no_subckt_fails(root, tmp_path, capsys):
    text = (root / EXCERPT).read_text()
    body = re.sub(r"^(\.subckt .*\n\+.*|\.ends .*)\n", "", text, flags=re.MULTILINE)
    assert ".subckt" not in body and "Cw0" in body
    path = tmp_path / "excerpt.spice"
    path.write_text(body)
    assert main([str(path)]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no .subckt" in printed.err


# ----------------------------------------------------------------------
# Resistance from the port to each device group
# ----------------------------------------------------------------------
def groups_by_pin(path, net):
    return {(row.w, row.terminal): row for row in resistance(path, [net])}


def network_copy(root, tmp_path, old, new):
    text = (root / NETWORK).read_text()
    assert old in text
    path = tmp_path / "network.spice"
    path.write_text(text.replace(old, new))
    return path


def test_series_and_parallel_by_hand(root):
    rows = groups_by_pin(root / NETWORK, "VDD")

    # 1 A shared between the fingers' sources: 2 ohm carries 1 A, then
    # 4 ohm and 6 ohm carry 0.5 A each, then 100 ohm each, so the sources
    # sit at 2 + 2 + 50 = 54 V and 2 + 3 + 50 = 55 V
    fingers = rows[("4", "s/d")]
    assert fingers.count == 2
    assert fingers.mean_ohm == pytest.approx(54.5)
    assert fingers.max_ohm == pytest.approx(55.0)
    assert fingers.terminal_ohm == pytest.approx(50.0)

    # 1 A into the narrower device: 2 + 4 + 10 ohm, of which 10 are its own
    narrow = rows[("2", "s/d")]
    assert narrow.mean_ohm == pytest.approx(16.0)
    assert narrow.terminal_ohm == pytest.approx(10.0)

    # Bodies on the port node itself
    assert rows[("4", "b")].mean_ohm == 0.0


def test_loop_by_hand(root):
    (row,) = resistance(root / NETWORK, ["OUT"])

    # 0.5 A into node a (3 ohm to the port) and 0.5 A into node b (6 ohm),
    # joined by 3 ohm: 4 Va - 2 Vb = 3 and -2 Va + 3 Vb = 3 (both times 6),
    # so Va = 1.875 V and Vb = 2.25 V, and each drain sits 0.5 V higher
    assert row.nets == "OUT/VDD G VDD"
    assert row.count == 2
    assert row.mean_ohm == pytest.approx(2.5625)
    assert row.max_ohm == pytest.approx(2.75)
    assert row.terminal_ohm == pytest.approx(0.5)


def test_dummy_left_out(root):
    # XD has all four pins on VDD, so the fingers 4 um wide are XM1 and XM2
    rows = groups_by_pin(root / NETWORK, "VDD")
    assert rows[("4", "s/d")].count == 2
    assert rows[("4", "b")].count == 2


@pytest.mark.parametrize("old, new", [
    ("R2 VDD__n0 VDD__n1 4\nR3 VDD__n0 VDD__n2 6000m",
     "R2 VDD__n0 VDD__n1 6\nR3 VDD__n0 VDD__n2 4"),
    ("XM1 OUT__t0 G VDD__t0 VDD nokit__pfet w=4 l=1\nXM2 VDD__t1 G OUT__t1 VDD nokit__pfet w=4 l=1",
     "XM2 VDD__t1 G OUT__t1 VDD nokit__pfet w=4 l=1\nXM1 OUT__t0 G VDD__t0 VDD nokit__pfet w=4 l=1"),
], ids=["resistors", "fingers"])
def test_greatest_terminal_in_either_order(root, tmp_path, old, new):
    rows = groups_by_pin(network_copy(root, tmp_path, old, new), "VDD")
    assert rows[("4", "s/d")].mean_ohm == pytest.approx(54.5)
    assert rows[("4", "s/d")].max_ohm == pytest.approx(55.0)


def test_series_on_the_excerpt(root):
    # VA reaches each gate through 3.2531 ohm and then its own resistor;
    # the excerpt's 1m resistor on the substrate is read on the way
    rows = {row.model.split("__")[1]: row for row in resistance(root / EXCERPT, ["VA"])}
    assert rows["nfet_01v8_lvt"].mean_ohm == pytest.approx(3.2531 + 14.6922)
    assert rows["pfet_01v8_lvt"].mean_ohm == pytest.approx(3.2531 + 14.049)
    assert rows["pfet_01v8_lvt"].terminal == "g"


def test_resistance_printed(root, capsys):
    assert main([str(root / NETWORK), "--nets", "OUT", "--resistance", "VDD", "OUT"]) == 0
    lines = capsys.readouterr().out.splitlines()
    table = lines[lines.index("") + 1:]
    assert table[0].split()[:2] == ["net", "model"]
    found = [line.split() for line in table[1:]]
    assert [row[0] for row in found] == ["VDD", "VDD", "VDD", "VDD", "OUT"]
    assert found[3][-3:] == ["54.50", "55.00", "50.00"]
    assert found[4][-3:] == ["2.56", "2.75", "0.50"]


@pytest.mark.parametrize("nets, message", [
    (["VDD", "VP"], "no net VP in network"),
    (["MID"], "net MID of network has no port node MID"),
])
def test_resistance_of_a_missing_net_fails(root, capsys, nets, message):
    assert main([str(root / NETWORK), "--nets", "OUT", "--resistance", *nets]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err


@pytest.mark.parametrize("old, new, message", [
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 VDD__n1 4x", "not a number of ohms"),
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 VDD__n1 nan", "not a number of ohms"),
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 4", "needs two nodes and a value"),
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 VDD__n1 0", "has no resistance"),
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 VDD__n0 4", "both ends on node"),
    ("R2 VDD__n0 VDD__n1 4", "R2 VDD__n0 OUT__a 4", "joins vdd__n0 to out__a, another net"),
], ids=["garbled", "nan", "short", "zero", "loop", "two_nets"])
def test_unreadable_resistor_fails(root, tmp_path, capsys, old, new, message):
    path = network_copy(root, tmp_path, old, new)
    assert main([str(path), "--nets", "OUT", "--resistance", "VDD"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert message in printed.err


def test_disconnected_terminal_fails(root, tmp_path):
    path = network_copy(root, tmp_path, "R5 VDD__n2 VDD__t1 100\n", "")
    with pytest.raises(WiringError, match="pin vdd__t1 of XM2 is not joined to the port"):
        resistance(path, ["VDD"])


def test_net_on_no_device_fails(root, tmp_path):
    path = network_copy(root, tmp_path, "XM3 VSS__t0", "XM3 OUT__t2")
    with pytest.raises(WiringError, match="net VSS of network reaches no device"):
        resistance(path, ["VSS"])


# ----------------------------------------------------------------------
# Terminal resistance of each finger
# ----------------------------------------------------------------------
def test_terminals_by_hand(root):
    rows = {(row.w, row.net): row for row in terminals(root / NETWORK)}

    # XM1 and XM2 have source and drain the other way round and form one
    # group; XD is a dummy
    assert sorted(rows) == [("2", "VDD"), ("2", "VSS"), ("4", "OUT"), ("4", "VDD")]
    assert rows[("4", "OUT")].nets == "OUT/VDD G VDD"
    assert rows[("4", "OUT")].count == 2
    assert (rows[("4", "OUT")].least_ohm, rows[("4", "OUT")].greatest_ohm) == (1.0, 1.0)
    assert rows[("4", "VDD")].least_ohm == pytest.approx(100.0)
    assert rows[("2", "VDD")].least_ohm == pytest.approx(10.0)
    assert rows[("2", "VSS")].least_ohm == pytest.approx(5.0)


def test_terminal_in_parallel(root, tmp_path):
    path = network_copy(root, tmp_path, "R5 VDD__n2 VDD__t1 100\n",
                        "R5 VDD__n2 VDD__t1 100\nR5b VDD VDD__t1 25\n")
    (row,) = [row for row in terminals(path) if (row.w, row.net) == ("4", "VDD")]
    assert row.least_ohm == pytest.approx(20.0)
    assert row.greatest_ohm == pytest.approx(100.0)


def test_terminals_printed(root, capsys):
    assert main([str(root / NETWORK), "--nets", "OUT", "--terminals"]) == 0
    lines = capsys.readouterr().out.splitlines()
    table = lines[lines.index("") + 1:]
    assert table[0].split()[:2] == ["model", "W"]
    found = [line.split() for line in table[1:]]
    assert [row[-4:] for row in found] == [["VDD", "1", "10.0", "10.0"],
                                           ["VSS", "1", "5.0", "5.0"],
                                           ["OUT", "2", "1.0", "1.0"],
                                           ["VDD", "2", "100.0", "100.0"]]


# ----------------------------------------------------------------------
# Magic's extraction of the nulling cell
# ----------------------------------------------------------------------
CAPACITOR = re.compile(r"^C\w*[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
GROUND    = re.compile(r"(VSS|VDD|0)(__|$)|\S*substrate")


def ground_by_hand(text, net):
    own = re.compile(rf"{net}(__|$)")
    farads = 0.0
    for first, second, value in CAPACITOR.findall(text):
        if own.match(first) and GROUND.match(second):
            farads += float(value)
        elif own.match(second) and GROUND.match(first):
            farads += float(value)
    return farads * 1e15


def test_nulling_cell_extraction(root, tmp_path, monkeypatch, capsys):
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("magic"), "magic is not on PATH"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    sizes = root / SIZES
    assert sizes.is_file(), f"no sizing record {sizes} (make size writes it)"

    # The copy keeps the worktree's build folder as it is. The cells are
    # signed off inside miller_opamp, so the copy's configuration names the
    # nulling cell for this extraction alone.
    shutil.copytree(root / "signoff", tmp_path / "signoff")
    shutil.copytree(root / "cells", tmp_path / "cells")
    config = tmp_path / "signoff" / "opamp.toml"
    config.write_text(config.read_text()
                      + '\n[[cell]]\nname  = "nulling"\nports = "VA VB VC VDD VSS VZ"\n')
    assert layout(["--sizes", str(sizes), "--build", str(tmp_path / "build"), "nulling"]) == 0
    capsys.readouterr()
    done = subprocess.run(["signoff", "extract", "signoff/opamp.toml", "nulling"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp_path / "build" / "extracted" / "nulling.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"

    text = path.read_text()
    rows = rows_by_net(path, ["VA", "VZ"])
    for net in ("VA", "VZ"):
        by_hand = ground_by_hand(text, net)
        assert by_hand > 0, f"no C from {net} to ground in {path}"
        assert by_hand / 2 < rows[net].ground_ff < 2 * by_hand
        assert rows[net].total_ff >= rows[net].ground_ff

    assert main([str(path), "--nets", "VA", "VZ"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^VA\s", printed, re.MULTILINE) and re.search(r"^VZ\s", printed, re.MULTILINE)
