# ----------------------------------------------------------------------
# test_design.py    design inputs
# ----------------------------------------------------------------------
import pytest

from launchsize.design import DesignError, load_design

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def one_device(tmp_path, w=48.0, l=2.0, fingers=4, model=NFET):
    return write(tmp_path, f'[device.M1]\nmodel = "{model}"\n'
                           f"w = {w}\nl = {l}\nfingers = {fingers}\n")


def test_second_prototype_sizes(root):
    devices = load_design(root / "designs" / "opamp.toml")
    assert (devices["M1"].w, devices["M1"].l, devices["M1"].fingers) == (48.0, 2.0, 4)
    assert (devices["M3"].w, devices["M3"].l, devices["M3"].fingers) == (60.0, 2.0, 4)
    assert devices["M2"] == devices["M1"].__class__("M2", NFET, 48.0, 2.0, 4)
    assert devices["M4"].polarity == "p"


def test_length_at_floor_passes(tmp_path):
    assert load_design(one_device(tmp_path, l=0.35))["M1"].l == 0.35


def test_length_below_floor_fails(tmp_path):
    with pytest.raises(DesignError, match="below 0.35"):
        load_design(one_device(tmp_path, l=0.345))


def test_finger_at_minimum_width_passes(tmp_path):
    assert load_design(one_device(tmp_path, w=1.68))["M1"].finger_w == pytest.approx(0.42)


def test_finger_below_minimum_width_fails(tmp_path):
    with pytest.raises(DesignError, match="narrower"):
        load_design(one_device(tmp_path, w=1.66))


def test_unknown_model_fails(tmp_path):
    with pytest.raises(DesignError, match="unknown model"):
        load_design(one_device(tmp_path, model="nokit_nfet"))


def test_missing_key_fails(tmp_path):
    with pytest.raises(DesignError, match="lacks fingers"):
        load_design(write(tmp_path, f'[device.M1]\nmodel = "{NFET}"\nw = 4\nl = 1\n'))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError):
        load_design(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(DesignError):
        load_design(write(tmp_path, "[device.M1\nmodel = \n"))


def test_file_without_devices_fails(tmp_path):
    with pytest.raises(DesignError, match="no"):
        load_design(write(tmp_path, "[sizes]\norigin = 'x'\n"))
