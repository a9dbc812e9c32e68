# ==========================================================================
# test_guard_ring.py    Tests of the guard-ring rule check
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "guard_ring.py"
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import guard_ring_cases as cases  # noqa: E402

from launchsize.layout.cells import CELLS  # noqa: E402

OPEN_TEXT = "no closed guard ring"
NET_TEXT = "guard ring on wrong net"


def run(*args):
    command = [sys.executable, str(SCRIPT), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def last_line(result):
    return result.stdout.strip().splitlines()[-1]


def fault_lines(result):
    return [line for line in result.stdout.splitlines() if "  FAIL " in line]


# --------------------------------------------------------------------------
# NMOS in p-tap ring
# --------------------------------------------------------------------------

def test_nmos_closed_ring_on_vss_passes(tmp_path):
    result = run(cases.nmos_in_ring(tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "NMOS" in result.stdout and "net VSS  ok" in result.stdout
    assert last_line(result) == "guard_ring: PASS"


def test_ring_with_one_grid_step_gap_is_open(tmp_path):
    result = run(cases.nmos_in_ring(tmp_path / "gap.gds", gap=cases.GRID))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{OPEN_TEXT} (open)" in result.stdout
    assert last_line(result) == "guard_ring: FAIL (1 faults)"


def test_missing_ring_fails(tmp_path):
    result = run(cases.nmos_bare(tmp_path / "bare.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{OPEN_TEXT} (missing)" in result.stdout
    assert last_line(result) == "guard_ring: FAIL (1 faults)"


def test_ring_on_tail_is_wrong_net(tmp_path):
    result = run(cases.nmos_in_ring(tmp_path / "tail.gds", net="TAIL"))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = fault_lines(result)
    assert NET_TEXT in line and "TAIL" in line
    assert OPEN_TEXT not in result.stdout


def test_ground_option_names_the_ring_net(tmp_path):
    result = run(cases.nmos_in_ring(tmp_path / "tail.gds", net="TAIL"), "--ground", "TAIL")
    assert result.returncode == 0, result.stdout + result.stderr


# --------------------------------------------------------------------------
# PMOS in n-tap ring
# --------------------------------------------------------------------------

def test_pmos_closed_ring_on_well_net_passes(tmp_path):
    result = run(cases.pmos_in_ring(tmp_path / "pclean.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PMOS" in result.stdout and "net VDD  ok" in result.stdout
    assert last_line(result) == "guard_ring: PASS"


def test_pmos_ring_in_other_well_fails(tmp_path):
    result = run(cases.pmos_ring_other_well(tmp_path / "split.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = fault_lines(result)
    assert "PMOS" in line and NET_TEXT in line


def test_pmos_unlabelled_ring_fails(tmp_path):
    result = run(cases.pmos_in_ring(tmp_path / "floating.gds", net=None))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = fault_lines(result)
    assert NET_TEXT in line and "no label" in line


def test_pmos_in_two_wells_on_two_nets_pass(tmp_path):
    result = run(cases.pmos_two_wells(tmp_path / "wells.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "net VB  ok" in result.stdout and "net VZ  ok" in result.stdout


def test_pmos_wells_joined_across_two_nets_fail(tmp_path):
    result = run(cases.pmos_two_wells(tmp_path / "joined.gds", joined=True))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = fault_lines(result)
    assert len(lines) == 2
    assert all(NET_TEXT in line and "VB,VZ" in line for line in lines)


def test_poly_resistor_between_two_wells_keeps_them_apart(tmp_path):
    result = run(cases.pmos_two_wells(tmp_path / "resistor.gds", poly="resistor"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "net VB  ok" in result.stdout and "net VZ  ok" in result.stdout


def test_poly_wire_between_two_wells_joins_them(tmp_path):
    result = run(cases.pmos_two_wells(tmp_path / "wire.gds", poly="wire"))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = fault_lines(result)
    assert len(lines) == 2 and all("VB,VZ" in line for line in lines)


def test_mim_contact_keeps_its_plates_apart(tmp_path):
    result = run(cases.pmos_under_mim(tmp_path / "mim.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "net VZ  ok" in result.stdout


def test_via3_on_bare_metal3_joins_the_plates(tmp_path):
    result = run(cases.pmos_under_mim(tmp_path / "bare.gds", contact_on_plate=False))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = fault_lines(result)
    assert "OUT,VZ" in line


# --------------------------------------------------------------------------
# Two devices, one without a ring
# --------------------------------------------------------------------------

@pytest.mark.parametrize("bare_first", [True, False])
@pytest.mark.parametrize("bare_x", [0.0, 20.0])
def test_fault_names_the_bare_device(tmp_path, bare_x, bare_first):
    result = run(cases.nmos_pair(tmp_path / "pair.gds", bare_x, bare_first))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = fault_lines(result)
    assert "nfet_01v8_BARE" in line and f"at ({bare_x:.3f}, 0.000) um" in line
    assert OPEN_TEXT in line
    ringed_x = 20.0 - bare_x
    assert f"nfet_01v8_RING  NMOS  at ({ringed_x:.3f}, 0.000) um" in result.stdout
    assert last_line(result) == "guard_ring: FAIL (1 faults)"


# --------------------------------------------------------------------------
# Inputs that cannot be checked
# --------------------------------------------------------------------------

def test_missing_file_exits_2(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_random_bytes_exit_2(tmp_path):
    result = run(cases.random_bytes(tmp_path / "noise.gds"))
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_truncated_gds_exits_2(tmp_path):
    source = cases.nmos_in_ring(tmp_path / "clean.gds")
    result = run(cases.truncated(tmp_path / "cut.gds", source))
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_layout_without_mos_exits_2(tmp_path):
    result = run(cases.no_devices(tmp_path / "empty.gds"))
    assert result.returncode == 2
    assert "no MOS" in result.stderr


def test_unreadable_file_among_good_ones_exits_2(tmp_path):
    good = cases.nmos_in_ring(tmp_path / "clean.gds")
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "PASS" not in result.stdout


# --------------------------------------------------------------------------
# Real cells from make layout
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(set(CELLS) - {"miller_cap"}) + ["miller_opamp"])
def test_real_cell_passes(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing (run make layout)"
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert last_line(result) == "guard_ring: PASS"
