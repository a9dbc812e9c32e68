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
from launchsize.wiring import WiringError, main, wiring

EXCERPT  = "tests/cases/extracted_excerpt.spice"
VERDICTS = "tests/cases/extracted_verdicts.spice"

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
