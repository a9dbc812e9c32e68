# ----------------------------------------------------------------------
# test_schematic.py    amplifier netlist from a sizing record
# ----------------------------------------------------------------------
import copy
import json
import os
import shutil
import subprocess

import pytest

from launchsize.__main__ import main as launchsize
from launchsize.rawfile import RawFileError, read_raw
from launchsize.schematic import SchematicError, load_sizes, main, render

PROTOTYPE = "tests/cases/third_prototype.json"
LIBRARY   = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
NFET      = "sky130_fd_pr__nfet_01v8_lvt"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"
MIM       = "sky130_fd_pr__cap_mim_m3_1"

NETS = {
    "XM1":  ["X",     "INN",   "TAIL", "VSS", NFET],
    "XM2":  ["VA",    "INP",   "TAIL", "VSS", NFET],
    "XM3":  ["X",     "X",     "VDD",  "VDD", PFET],
    "XM4":  ["VA",    "X",     "VDD",  "VDD", PFET],
    "XM5":  ["TAIL",  "IBIAS", "VSS",  "VSS", NFET],
    "XM6":  ["OUT",   "VA",    "VDD",  "VDD", PFET],
    "XM7":  ["OUT",   "IBIAS", "VSS",  "VSS", NFET],
    "XM8":  ["VA",    "VC",    "VZ",   "VZ",  PFET],
    "XM9":  ["VC",    "IBIAS", "VSS",  "VSS", NFET],
    "XM10": ["VC",    "VC",    "VB",   "VB",  PFET],
    "XM11": ["VB",    "VB",    "VDD",  "VDD", PFET],
    "XM12": ["IBIAS", "IBIAS", "VSS",  "VSS", NFET],
    "XM13": ["VA",    "VDD",   "VZ",   "VSS", NFET],
    "XCC1": ["VZ",    "OUT",   MIM],
    "XCC2": ["VZ",    "OUT",   MIM],
}

NGSPICE_TIMEOUT = 300


def record(root):
    return json.loads((root / PROTOTYPE).read_text())


def broken(tmp_path, data):
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data))
    return path


# Instance lines joined with their continuations
def instances(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += line[1:].split()
        elif line.startswith("X"):
            lines.append(line.split())
    return {words[0]: words[1:] for words in lines}


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


@pytest.fixture
def netlist(root):
    return render(load_sizes(root / PROTOTYPE), PROTOTYPE)


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def test_header_and_ports(netlist):
    lines = netlist.splitlines()
    assert lines[0].startswith("* miller_opamp.spice    ")
    assert f"from {PROTOTYPE}" in lines[1]
    assert "launchsize/templates/miller_opamp.spice.j2" in lines[2]
    assert "Do not edit" in lines[2]
    assert ".subckt miller_opamp VDD VSS INP INN OUT IBIAS" in lines
    assert lines[-1] == ".ends"


def test_every_device_on_its_nets(netlist):
    devices = instances(netlist)
    assert set(devices) == set(NETS)
    for name, nets in NETS.items():
        assert devices[name][:len(nets)] == nets, name


def test_sizes_as_in_the_record(root, netlist):
    data = record(root)
    devices = instances(netlist)
    for name, entry in data["devices"].items():
        values = parameters(devices[f"X{name}"])
        assert float(values["W"]) == entry["w"], name
        assert float(values["L"]) == entry["l"], name
        assert int(values["nf"]) == entry["fingers"], name
    # Cc of 33 x 33 um is drawn as two equal plates of 24.2 x 22.5 um
    plates = [parameters(words) for name, words in devices.items() if name.startswith("XCC")]
    assert [(float(values["W"]), float(values["L"])) for values in plates] == [(24.2, 22.5)] * 2
    area = sum(float(values["W"]) * float(values["L"]) for values in plates)
    assert area == pytest.approx(data["cc"]["w"] * data["cc"]["l"])


def test_junctions_of_m1(netlist):
    # nf = 4, W = 48: fingers of 12 um, each with its own drain and source
    values = parameters(instances(netlist)["XM1"])
    assert float(values["ad"]) == pytest.approx(4 * 12 * 0.29)
    assert float(values["pd"]) == pytest.approx(4 * 2 * (12 + 0.29))
    assert [values[key] for key in ("ad", "as", "pd", "ps")] == ["13.92", "13.92", "98.32", "98.32"]


def test_junctions_of_one_finger(netlist):
    # M13: nf = 1, W = 13, one drain and one source
    values = parameters(instances(netlist)["XM13"])
    assert values["ad"] == values["as"] == "3.77"
    assert values["pd"] == values["ps"] == "26.58"


def test_no_multiplier(netlist):
    assert " m=" not in netlist.lower()
    assert not any(word.lower().startswith(("m=", "mult=")) for word in netlist.split())


def test_rendering_is_reproducible(root, netlist):
    assert render(load_sizes(root / PROTOTYPE), PROTOTYPE) == netlist


def test_main_writes_the_netlist(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert main([PROTOTYPE, "--out", str(tmp_path)]) == 0
    path = tmp_path / "miller_opamp.spice"
    assert capsys.readouterr().out == f"netlist: {path}\n"
    assert path.read_text() == render(load_sizes(PROTOTYPE), PROTOTYPE)


def test_netlist_command_with_its_defaults(root, tmp_path, capsys, monkeypatch):
    (tmp_path / "build" / "design").mkdir(parents=True)
    shutil.copy(root / PROTOTYPE, tmp_path / "build" / "design" / "miller_opamp.json")
    monkeypatch.chdir(tmp_path)
    assert launchsize(["netlist"]) == 0
    assert capsys.readouterr().out == "netlist: build/cells/miller_opamp.spice\n"
    text = (tmp_path / "build" / "cells" / "miller_opamp.spice").read_text()
    assert "from build/design/miller_opamp.json" in text.splitlines()[1]
    assert instances(text) == instances(render(load_sizes(root / PROTOTYPE), PROTOTYPE))


def test_netlist_command_refuses_a_missing_record(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert launchsize(["netlist"]) == 2
    assert capsys.readouterr().err.startswith("netlist: build/design/miller_opamp.json: ")
    assert not (tmp_path / "build" / "cells").exists()


def test_main_refuses_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text('{"format": 1, "devices": {')
    assert main([str(path), "--out", str(tmp_path / "cells")]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"netlist: {path}: ")
    assert not (tmp_path / "cells" / "miller_opamp.spice").exists()


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def refused(tmp_path, data, words):
    path = broken(tmp_path, data)
    with pytest.raises(SchematicError, match=words) as caught:
        load_sizes(path)
    assert str(path) in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(SchematicError, match="cannot read") as caught:
        load_sizes(path)
    assert str(path) in str(caught.value)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"format": 1, "kit": "sky130", "devices": {"M1": ')
    with pytest.raises(SchematicError, match="garbled") as caught:
        load_sizes(path)
    assert str(path) in str(caught.value)


def test_other_format(root, tmp_path):
    data = record(root)
    data["format"] = 2
    refused(tmp_path, data, "format 2")


def test_other_kit(root, tmp_path):
    data = record(root)
    data["kit"] = "nokit"
    refused(tmp_path, data, "kit 'nokit'")


@pytest.mark.parametrize("name", ["M1", "M8", "M13"])
def test_missing_device(root, tmp_path, name):
    data = record(root)
    del data["devices"][name]
    refused(tmp_path, data, f"missing device {name}$")


def test_missing_capacitor(root, tmp_path):
    data = record(root)
    del data["cc"]
    refused(tmp_path, data, "missing device cc")


def test_unknown_model(root, tmp_path):
    data = record(root)
    data["devices"]["M6"]["model"] = "sky130_fd_pr__pfet_01v8"
    refused(tmp_path, data, "M6 has unknown model")


def test_unknown_capacitor_model(root, tmp_path):
    data = record(root)
    data["cc"]["model"] = "sky130_fd_pr__cap_mim_m3_2"
    refused(tmp_path, data, "cc has unknown model")


def test_model_of_the_wrong_polarity(root, tmp_path):
    data = record(root)
    data["devices"]["M3"]["model"] = NFET
    refused(tmp_path, data, f"M3 has model {NFET}")


def test_length_below_floor(root, tmp_path):
    data = record(root)
    data["devices"]["M13"]["l"] = 0.3
    refused(tmp_path, data, "M13 has L = 0.3 um, below 0.35")


def test_narrow_finger(root, tmp_path):
    data = record(root)
    data["devices"]["M9"]["w"] = 1.6
    data["devices"]["M9"]["fingers"] = 4
    refused(tmp_path, data, "M9 has fingers of 0.4 um, narrower than 0.42")


def test_finger_at_minimum_width(root, tmp_path):
    data = record(root)
    data["devices"]["M9"]["w"] = 1.26
    data["devices"]["M9"]["fingers"] = 3
    assert load_sizes(broken(tmp_path, data)).devices["M9"].fingers == 3


@pytest.mark.parametrize("fingers", [2.5, 4.0, "4"])
def test_fingers_not_whole(root, tmp_path, fingers):
    data = record(root)
    data["devices"]["M1"]["fingers"] = fingers
    refused(tmp_path, data, "M1 has")


def test_zero_fingers(root, tmp_path):
    data = record(root)
    data["devices"]["M1"]["fingers"] = 0
    refused(tmp_path, data, "M1 has 0 fingers")


@pytest.mark.parametrize("width", [0, -48.0])
def test_width_not_positive(root, tmp_path, width):
    data = record(root)
    data["devices"]["M2"]["w"] = width
    refused(tmp_path, data, "M2 has W = .* not positive")


# ----------------------------------------------------------------------
# Operating point in ngspice
# ----------------------------------------------------------------------
def follower_deck():
    return "\n".join([
        "* miller_opamp as a follower at 0.85 V",
        f'.lib "{LIBRARY}" tt',
        '.include "miller_opamp.spice"',
        "vdd   vdd   0     1.2",
        "vinp  inp   0     0.85",
        "ibias vdd   ibias 10u",
        "xamp  vdd 0 inp out out ibias miller_opamp",
        "cl    out   0     2p",
        ".control",
        "op",
        "write op.raw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def test_follower_operating_point(root, tmp_path, netlist):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    (tmp_path / "miller_opamp.spice").write_text(netlist)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "follower.sp").write_text(follower_deck())

    log = tmp_path / "ngspice.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", "follower.sp"], cwd=tmp_path, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {NGSPICE_TIMEOUT} s, see {log}")
    assert result.returncode == 0, f"ngspice failed, see {log}"

    text = log.read_text().lower()
    for fault in ("no convergence", "aborted", "error"):
        assert fault not in text, f"ngspice reports {fault!r}, see {log}"

    try:
        op = read_raw(tmp_path / "op.raw")[0]
        out = float(op["v(out)"][0].real)
    except (RawFileError, IndexError) as error:
        pytest.fail(f"no operating point: {error}, see {log}")
    assert out == pytest.approx(0.85, abs=0.02)
