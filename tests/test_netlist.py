# ----------------------------------------------------------------------
# test_netlist.py    schematic netlists of the layout cells
# ----------------------------------------------------------------------
from launchsize.netlist import main


def test_committed_netlists_are_current(root, tmp_path):
    assert main(["--design", str(root / "designs" / "opamp.toml"),
                 "--out", str(tmp_path)]) == 0
    for cell in ("input_pair", "load_mirror"):
        assert (tmp_path / f"{cell}.spice").read_text() == \
            (root / "cells" / f"{cell}.spice").read_text()


def test_input_pair_devices(root):
    lines = (root / "cells" / "input_pair.spice").read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices == [
        ["XM1", "D1", "INN", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "L=2", "W=48", "nf=4"],
        ["XM2", "D2", "INP", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "L=2", "W=48", "nf=4"],
    ]


def test_mirror_diode_is_m3(root):
    lines = (root / "cells" / "load_mirror.spice").read_text().splitlines()
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("X")}
    assert devices == {"XM3": ["D1", "D1", "VDD", "VDD"], "XM4": ["D2", "D1", "VDD", "VDD"]}


def test_missing_design_fails(tmp_path):
    assert main(["--design", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 2
