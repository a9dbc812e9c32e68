# ----------------------------------------------------------------------
# test_design.py    sizes of the layout cells
# ----------------------------------------------------------------------
import json
import shutil
import subprocess
import sys

import pytest

from launchsize.design import DesignError, Device, load_sizes

PROTOTYPE = "tests/cases/third_prototype.json"
NFET      = "sky130_fd_pr__nfet_01v8_lvt"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"


def changed(root, tmp_path, change):
    data = json.loads((root / PROTOTYPE).read_text())
    change(data)
    path = tmp_path / "miller_opamp.json"
    path.write_text(json.dumps(data))
    return path


def refused(path, words):
    with pytest.raises(DesignError, match=words) as caught:
        load_sizes(path)
    assert str(path) in str(caught.value)


# ----------------------------------------------------------------------
# Third prototype
# ----------------------------------------------------------------------
def test_third_prototype_sizes(root):
    devices = load_sizes(root / PROTOTYPE)
    assert list(devices) == ["M1", "M2", "M3", "M4"]
    assert devices["M1"] == Device("M1", NFET, 48.0, 2.0, 4)
    assert devices["M2"] == Device("M2", NFET, 48.0, 2.0, 4)
    assert devices["M3"] == Device("M3", PFET, 180.0, 2.0, 4)
    assert devices["M4"] == Device("M4", PFET, 180.0, 2.0, 4)
    assert devices["M1"].finger_w == 12.0
    assert devices["M3"].finger_w == 45.0
    assert devices["M4"].polarity == "p"


def test_copy_reads_alike(root, tmp_path):
    path = tmp_path / "miller_opamp.json"
    shutil.copy(root / PROTOTYPE, path)
    assert load_sizes(path) == load_sizes(root / PROTOTYPE)


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    refused(tmp_path / "absent.json", "cannot read the sizing record")


def test_garbled_file_fails(root, tmp_path):
    path = tmp_path / "miller_opamp.json"
    shutil.copy(root / PROTOTYPE, path)
    path.write_text(path.read_text()[:200])
    refused(path, "garbled sizing record")


def test_file_of_another_shape_fails(tmp_path):
    path = tmp_path / "miller_opamp.json"
    path.write_text("[]")
    refused(path, "garbled sizing record")


@pytest.mark.parametrize("name", ["M1", "M2", "M3", "M4"])
def test_missing_device_fails(root, tmp_path, name):
    refused(changed(root, tmp_path, lambda data: data["devices"].pop(name)),
            f"missing device {name}$")


def test_record_without_the_rest_of_the_amplifier_fails(root, tmp_path):
    refused(changed(root, tmp_path, lambda data: data["devices"].pop("M13")),
            "missing device M13$")


@pytest.mark.parametrize("name, model, needed", [("M1", PFET, NFET), ("M3", NFET, PFET)])
def test_model_of_the_wrong_polarity_fails(root, tmp_path, name, model, needed):
    path = changed(root, tmp_path, lambda data: data["devices"][name].update(model=model))
    refused(path, f"{name} has model {model}, its place needs {needed}")


def test_unknown_model_fails(root, tmp_path):
    path = changed(root, tmp_path, lambda data: data["devices"]["M2"].update(model="nokit_nfet"))
    refused(path, "M2 has unknown model 'nokit_nfet'")


def test_missing_key_fails(root, tmp_path):
    refused(changed(root, tmp_path, lambda data: data["devices"]["M4"].pop("fingers")),
            "M4 lacks fingers")


def test_length_below_floor_fails(root, tmp_path):
    path = changed(root, tmp_path, lambda data: data["devices"]["M1"].update(l=0.3))
    refused(path, "M1 has L = 0.3 um, below 0.35")


# ----------------------------------------------------------------------
# Import order
# ----------------------------------------------------------------------
def test_schematic_does_not_import_design(root):
    # A fresh interpreter, so that no other test has imported design first
    probe = ("import sys, launchsize.schematic; "
             "assert 'launchsize.design' not in sys.modules, 'schematic imports design'")
    done = subprocess.run([sys.executable, "-c", probe], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_design_keeps_the_device_of_the_writer():
    from launchsize import devices, schematic

    assert Device is devices.Device is schematic.Device
