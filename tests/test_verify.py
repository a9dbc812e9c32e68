# ----------------------------------------------------------------------
# test_verify.py    verify's inputs, runs and square-law scales
# ----------------------------------------------------------------------
import csv
import json
import math
import re
from pathlib import Path

import pytest

from launchsize import squarelaw, verify
from launchsize.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/opamp.toml"
NETLIST = ROOT / "cells/miller_opamp.spice"
PREDICTED = ROOT / "build/design/predicted.csv"
FIGURE = re.compile(r"^(\w+) = ([-+.0-9eE]+)$")
OFFSET = re.compile(r"^vos_mv = ([-+.0-9eE]+)$", re.MULTILINE)
SEED = 1001


def logged(path):
    """Figures that ngspice printed as 'name = number' in a run log."""
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def typical():
    """The first corner of the design file, tt, and the bench values at the
    VCM of the engine's record."""
    corners, values, _ = verify.load_design(DESIGN)
    assert corners[0].name == "tt"
    values["vcm_v"] = verify.record_vcm(ROOT / verify.RECORD)
    return corners[0], values


def title(bench):
    return (ROOT / "benches" / bench).read_text().partition("\n")[0]


def fake_runs(monkeypatch, printed):
    """simulate.run_deck replaced: each run's deck, point and folder kept, printed(deck) returned."""
    runs = []

    def run_deck(deck, netlist, condition, folder, **options):
        text = deck.read_text() if isinstance(deck, Path) else deck
        runs.append((text, condition, Path(folder)))
        return printed(text)

    monkeypatch.setattr(verify.simulate, "run_deck", run_deck)
    return runs


def typical_only(monkeypatch):
    """load_design cut down to its first corner, tt."""
    real = verify.load_design

    def first(design):
        corners, values, data = real(design)
        assert corners[0].name == "tt"
        return corners[:1], values, data

    monkeypatch.setattr(verify, "load_design", first)


# ----------------------------------------------------------------------
# Garbled rows of the predictions, by their line in the file
# ----------------------------------------------------------------------
HEADER = "point,error,gm_m1_us,rz_gm6\n"
ROWS = ("tt,,252.1,5.9\n", "ss_hot,,209.5,6.1\n", "ff_cold,,299.7,6.4\n")


@pytest.mark.parametrize("bad", ["tt_hot,,211.9,5.8,7\n", "tt_hot,,211.9\n"])
@pytest.mark.parametrize("line", [2, 3])
def test_a_garbled_row_is_named_by_its_line(tmp_path, line, bad):
    rows = list(ROWS)
    rows.insert(line - 2, bad)
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + "".join(rows))
    with pytest.raises(VerifyError, match=rf"line {line} has the wrong count of fields"):
        verify.load_predictions(path)


@pytest.mark.parametrize("blank, line", [(1, 4), (2, 5)])
def test_a_garbled_row_after_a_blank_line_is_named_by_its_line(tmp_path, blank, line):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + ROWS[0] + "\n" * blank + "tt_hot,,211.9,5.8,7\n")
    with pytest.raises(VerifyError, match=rf"line {line} has the wrong count of fields"):
        verify.load_predictions(path)


def test_blank_lines_between_good_rows_are_passed_over(tmp_path):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + "\n" + ROWS[0] + ROWS[1] + "\n\n" + ROWS[2] + "\n")
    rows = verify.load_predictions(path)
    assert list(rows) == ["tt", "ss_hot", "ff_cold"]
    assert rows["ss_hot"] == {"point": "ss_hot", "error": "", "gm_m1_us": "209.5", "rz_gm6": "6.1"}


@pytest.mark.parametrize("text, point, first, second", [
    (HEADER + ROWS[0] + "tt,,260.0,5.7\n", "tt", 2, 3),
    (HEADER + ROWS[0] + ROWS[1] + "tt,,260.0,5.7\n", "tt", 2, 4),
    (HEADER + ROWS[1] + "\n" + ROWS[2] + "ss_hot,,210.0,6.0\n", "ss_hot", 2, 5),
], ids=["adjacent", "apart", "after_a_blank_line"])
def test_two_rows_of_one_point_fail(tmp_path, text, point, first, second):
    path = tmp_path / "predicted.csv"
    path.write_text(text)
    with pytest.raises(VerifyError, match=rf": {point} on lines {first} and {second}$"):
        verify.load_predictions(path)


@pytest.mark.parametrize("point", ["", "  "])
def test_a_row_without_a_point_fails(tmp_path, point):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + ROWS[0] + f"{point},,210.0,6.0\n")
    with pytest.raises(VerifyError, match="line 3 names no point$"):
        verify.load_predictions(path)


def test_a_header_without_rows_fails(tmp_path):
    path = tmp_path / "predicted.csv"
    path.write_text(HEADER + "\n")
    with pytest.raises(VerifyError, match="no rows"):
        verify.load_predictions(path)


# ----------------------------------------------------------------------
# Operating point of the engine's schematic at tt in ngspice
# ----------------------------------------------------------------------
def test_operating_point_run_writes_under_its_folder(tmp_path):
    typical_corner, values = typical()
    figures = verify.simulate_corner(typical_corner, values, NETLIST, tmp_path, noise=False)

    assert [path.name for path in tmp_path.iterdir()] == ["op"]
    log = tmp_path / "op" / "run.log"
    assert log.is_file()
    assert figures == logged(log)
    for name in verify.DEVICES:
        for quantity in verify.QUANTITIES:
            assert math.isfinite(figures[f"{name.lower()}_{quantity}"])
    assert figures["m1_gm"] > 0 and figures["idd_ua"] > 0 and figures["gbw_mhz"] > 0

    with PREDICTED.open(newline="") as handle:
        row = next(row for row in csv.DictReader(handle) if row["point"] == "tt")
    ratio = float(row["rpoly_kohm"]) / (figures["rpoly_ohm"] / 1e3)
    assert abs(ratio - 1) <= verify.RZ_TOLERANCE


# ----------------------------------------------------------------------
# Rz gm6 with and without the poly, on set figures
# ----------------------------------------------------------------------
SERIES_OP = {"m6_gm": 2000e-6, "m8_gds": 100e-6, "m13_gds": 400e-6, "rpoly_ohm": 1500.0}


def vdd_netlist(tmp_path):
    """The schematic in the vdd form: M13's source on VZ and no poly."""
    lines = [line.replace(" VP ", " VZ ") if line.startswith("XM13 ") else line
             for line in NETLIST.read_text().splitlines() if not line.startswith("XRP ")]
    path = tmp_path / "miller_opamp.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_series_rz_gm6_against_a_hand_calculation():
    # Branch 1/(2500 + 1500) ohm = 250 uS, Rz = 1/(100 + 250) uS = 2857 ohm,
    # Rz gm6 = 2000 uS * 2857 ohm = 5.714
    assert verify.simulated_rz_gm6(SERIES_OP, "tt", poly=True) == pytest.approx(5.714, rel=1e-4)


def test_vdd_rz_gm6_leaves_the_poly_out():
    # 2000/(100 + 400) = 4.0
    assert verify.simulated_rz_gm6(SERIES_OP, "tt") == pytest.approx(4.0)


def test_a_series_point_without_the_poly_fails():
    op = {key: value for key, value in SERIES_OP.items() if key != "rpoly_ohm"}
    with pytest.raises(VerifyError, match=r"^tt: the schematic has the poly XRP, but the "
                                          r"operating point lacks its resistance rpoly_ohm$"):
        verify.simulated_rz_gm6(op, "tt", poly=True)


def test_the_op_deck_reads_the_poly_only_when_the_netlist_has_it(tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch, lambda deck: {"m1_gm": 2e-4})
    corner, values = typical()
    verify.simulate_corner(corner, values, NETLIST, tmp_path / "series", noise=False)
    verify.simulate_corner(corner, values, vdd_netlist(tmp_path), tmp_path / "vdd", noise=False)

    series, vdd = (deck.splitlines() for deck, _, _ in runs)
    assert [line for line in series if "rpoly" in line] == verify.poly_lines()
    for part in ("rhead", "rbody"):
        assert any(f"@r.xdut.xrp.x0.{part}[resistance]" in line for line in series)
    assert not [line for line in vdd if "rpoly" in line]


def test_poly_lines_against_the_current_of_a_driven_poly(tmp_path):
    """At -40 C, far from the model's tnom, the printed resistance is the one
    that the poly's DC current gives."""
    netlist = tmp_path / "poly.spice"
    netlist.write_text(".subckt poly A B\nXRP A B 0 sky130_fd_pr__res_high_po_0p35 l=0.55\n.ends\n")
    deck = "\n".join(["poly against its DC current", "V1 a 0 0.1", "XDUT a 0 poly", ".control",
                      "op", *verify.poly_lines(), "let rdc = -0.1/i(v1)", 'echo "rdc = $&rdc"',
                      ".endc", ".end", ""])
    cold = verify.simulate.condition("tt_cold", "tt", -40, 1.14)
    figures = verify.simulate.run_deck(deck, netlist, cold, tmp_path / "run")
    assert figures["rpoly_ohm"] == pytest.approx(figures["rdc"], rel=1e-5)


# ----------------------------------------------------------------------
# Noise and offset runs at tt in ngspice
# ----------------------------------------------------------------------
def test_noise_run_at_tt_against_its_log_and_the_prediction(tmp_path):
    corner, values = typical()
    figures = verify.simulate_corner(corner, values, NETLIST, tmp_path)

    assert sorted(path.name for path in tmp_path.iterdir()) == ["noise", "op"]
    assert (tmp_path / "noise" / "run.sp").read_text().startswith(title("noise.sp") + "\n")
    noise = logged(tmp_path / "noise" / "run.log")
    assert list(noise) == ["vn_100k_nv"]
    assert figures == logged(tmp_path / "op" / "run.log") | noise

    with PREDICTED.open(newline="") as handle:
        row = next(row for row in csv.DictReader(handle) if row["point"] == "tt")
    ratio = float(row["noise_nv"]) / noise["vn_100k_nv"]
    assert verify.RATIO_LOW <= ratio <= verify.RATIO_HIGH


def test_offset_runs_at_tt_one_folder_a_seed(tmp_path):
    corner, _ = typical()
    offsets = verify.simulate_offset(corner, NETLIST, tmp_path, samples=2, first=SEED)

    seeds = (SEED, SEED + 1)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"seed_{seed}" for seed in seeds]
    assert len(offsets) == 2
    for seed, offset in zip(seeds, offsets):
        folder = tmp_path / f"seed_{seed}"
        deck = (folder / "run.sp").read_text().splitlines()
        assert deck[0] == title("offset.sp")
        assert [line for line in deck if "seed=" in line] == [f".option seed={seed}"]
        assert re.search(r"^\.lib \S+ tt_mm$", (folder / "corner.spice").read_text(), re.MULTILINE)
        printed = OFFSET.findall((folder / "run.log").read_text())
        assert len(printed) == 1
        assert offset == float(printed[0])
    assert offsets[0] != offsets[1]


# ----------------------------------------------------------------------
# Noise and offset runs on set figures, without ngspice
# ----------------------------------------------------------------------
def seed_of(deck):
    return int(re.search(r"^\.option seed=(\d+)$", deck, re.MULTILINE).group(1))


def test_offset_of_each_seed_is_kept_in_order(tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch, lambda deck: {"vos_mv": seed_of(deck) / 1000})
    corner, _ = typical()
    offsets = verify.simulate_offset(corner, NETLIST, tmp_path, samples=3, first=SEED)

    assert offsets == [1.001, 1.002, 1.003]
    assert [folder for _, _, folder in runs] == [tmp_path / f"seed_{seed}"
                                                 for seed in (SEED, SEED + 1, SEED + 2)]
    for _, condition, _ in runs:
        assert (condition.process, condition.temp, condition.vdd) == ("tt_mm", corner.temp,
                                                                      corner.vdd)


@pytest.mark.parametrize("missing", [SEED, SEED + 1])
def test_a_seed_that_prints_no_offset_fails(tmp_path, monkeypatch, missing):
    fake_runs(monkeypatch, lambda deck: {"idd_ua": 230.0} if seed_of(deck) == missing
              else {"vos_mv": 1.0})
    corner, _ = typical()
    with pytest.raises(VerifyError, match=rf"^tt: seed {missing} printed no vos_mv$"):
        verify.simulate_offset(corner, NETLIST, tmp_path, samples=2, first=SEED)


def test_noise_run_on_set_figures(tmp_path, monkeypatch):
    noise = title("noise.sp")
    runs = fake_runs(monkeypatch, lambda deck: {"vn_100k_nv": 14.0} if deck.startswith(noise)
                     else {"m1_gm": 2e-4})
    corner, values = typical()
    figures = verify.simulate_corner(corner, values, NETLIST, tmp_path)

    assert figures == {"m1_gm": 2e-4, "vn_100k_nv": 14.0}
    assert [folder for _, _, folder in runs] == [tmp_path / "op", tmp_path / "noise"]


def test_a_noise_run_that_prints_no_noise_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, lambda deck: {"m1_gm": 2e-4})
    corner, values = typical()
    with pytest.raises(VerifyError, match=r"^tt: the noise bench printed no vn_100k_nv$"):
        verify.simulate_corner(corner, values, NETLIST, tmp_path)


def test_benches_are_read_from_another_directory(tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch, lambda deck: {"vn_100k_nv": 14.0, "vos_mv": 1.0})
    corner, values = typical()
    monkeypatch.chdir(tmp_path)
    verify.simulate_corner(corner, values, NETLIST, tmp_path / "corner")
    verify.simulate_offset(corner, NETLIST, tmp_path / "offset", samples=2, first=SEED)

    titles = [deck.partition("\n")[0] for deck, _, _ in runs]
    assert titles[1:] == [title("noise.sp"), title("offset.sp"), title("offset.sp")]


@pytest.mark.parametrize("bench", ["noise.sp", "offset.sp"])
def test_a_missing_bench_fails(tmp_path, monkeypatch, bench):
    for name in ("noise.sp", "offset.sp"):
        if name != bench:
            (tmp_path / name).write_text((verify.BENCHES / name).read_text())
    monkeypatch.setattr(verify, "BENCHES", tmp_path)
    fake_runs(monkeypatch, lambda deck: {"vn_100k_nv": 14.0, "vos_mv": 1.0})
    corner, values = typical()
    with pytest.raises(VerifyError, match=rf"{bench}: cannot read the bench"):
        if bench == "noise.sp":
            verify.simulate_corner(corner, values, NETLIST, tmp_path / "corner")
        else:
            verify.simulate_offset(corner, NETLIST, tmp_path / "offset", samples=2, first=SEED)


# ----------------------------------------------------------------------
# Square-law comparison on set numbers, against a hand calculation
# ----------------------------------------------------------------------
RECORD = {"gm1": 290.0, "gm4": 176.0, "gm6": 2900.0, "idd": 427.0, "cc": 2.2}
SIMULATED = {"m1_gm": 250e-6, "m4_gm": -150e-6, "m6_gm": 2550e-6, "idd_ua": 436.0,
             "gbw_mhz": 16.0}

# Record in uS, uA and pF, simulation in S, uA and MHz
HAND = {
    "gm M1":          (290.0, 250.0),
    "gm M4":          (176.0, 150.0),
    "gm M6":          (2900.0, 2550.0),
    "supply current": (427.0, 436.0),
    "GBW":            (290e-6 / (2 * math.pi * 2.2e-12) / 1e6, 16.0),
}


def set_record(path):
    figures = RECORD | {key: 10.0 for key in set(verify.SQUARE_LAW_RATIOS.values())}
    step = {"figures": [{"name": name, "value": value} for name, value in figures.items()]}
    path.write_text(json.dumps({"steps": [step]}))
    return path


def test_squarelaw_scales_against_a_hand_calculation(tmp_path, monkeypatch):
    typical_only(monkeypatch)
    monkeypatch.setattr(verify, "simulate_corner", lambda *arguments, **options: dict(SIMULATED))
    path, rows = verify.squarelaw_comparison(DESIGN, set_record(tmp_path / "opamp.json"),
                                             tmp_path, tmp_path / "runs", jobs=1)

    assert HAND["GBW"][0] == pytest.approx(20.979, rel=1e-4)
    assert [row[1] for row in rows] == list(HAND)
    for corner, label, guess, value, ratio, _ in rows:
        expected, simulated = HAND[label]
        assert corner == "tt"
        assert guess == pytest.approx(expected, rel=1e-9), label
        assert value == pytest.approx(simulated, rel=1e-9), label
        assert ratio == pytest.approx(expected / simulated, rel=1e-9), label

    with path.open() as handle:
        written = {row["figure"]: row for row in csv.DictReader(handle)}
    for label, (expected, simulated) in HAND.items():
        assert float(written[label]["ratio"]) == pytest.approx(expected / simulated, abs=1e-4)


def test_squarelaw_comparison_at_tt_against_its_own_run(tmp_path, monkeypatch):
    """One ngspice run of the square-law schematic at tt, with every line
    recomputed from the record and the run log."""
    typical_only(monkeypatch)
    record = squarelaw.write(squarelaw.size(squarelaw.load_inputs(DESIGN)), tmp_path / "squarelaw")
    path, _ = verify.squarelaw_comparison(DESIGN, record, tmp_path, tmp_path / "runs", jobs=1)

    steps = json.loads(record.read_text())["steps"]
    design = {figure["name"]: figure["value"] for step in steps for figure in step["figures"]}
    simulated = logged(tmp_path / "runs" / "squarelaw_tt" / "op" / "run.log")
    gbw = design["gm1"] * 1e-6 / (2 * math.pi * design["cc"] * 1e-12) / 1e6
    hand = {
        "gm M1":          (design["gm1"], abs(simulated["m1_gm"]) * 1e6),
        "gm M4":          (design["gm4"], abs(simulated["m4_gm"]) * 1e6),
        "gm M6":          (design["gm6"], abs(simulated["m6_gm"]) * 1e6),
        "supply current": (design["idd"], simulated["idd_ua"]),
        "GBW":            (gbw, simulated["gbw_mhz"]),
    }

    with path.open() as handle:
        written = {row["figure"]: row for row in csv.DictReader(handle)}
    assert set(written) == set(hand)
    for label, (expected, value) in hand.items():
        row = written[label]
        assert row["corner"] == "tt"
        assert float(row["predicted"]) == pytest.approx(expected, rel=1e-4), label
        assert float(row["simulated"]) == pytest.approx(value, rel=1e-4), label
        assert float(row["ratio"]) == pytest.approx(expected / value, rel=2e-4), label
