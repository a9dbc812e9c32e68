# ----------------------------------------------------------------------
# test_limits.py    reading the locked limits file
# ----------------------------------------------------------------------
import pytest

from launchsize.limits import LimitsError, load_limits

CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
SPEC = '[[spec]]\nname = "dc_gain"\nfigure = "loop.gain_db"\nmin = 60\n'


def write(tmp_path, text):
    path = tmp_path / "opamp.limits.toml"
    path.write_text(text)
    return path


def test_locked_file_reads(root):
    limits = load_limits(root / "signoff" / "opamp.limits.toml")
    assert limits.kit == "sky130"
    assert set(limits.corners) >= {"tt", "ss_hot", "ff_cold"}
    assert limits.bound("unity_gain_frequency", "min") == 20
    assert limits.bound("supply_current", "max") == 250


def test_bound_on_the_other_side_refused(tmp_path):
    limits = load_limits(write(tmp_path, 'kit = "sky130"\n' + CORNER + SPEC))
    assert limits.bound("dc_gain", "min") == 60
    with pytest.raises(LimitsError, match="no max bound"):
        limits.bound("dc_gain", "max")
    with pytest.raises(LimitsError, match="no corner named ss_hot"):
        limits.corner("ss_hot")


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(LimitsError, match="unknown kit 'nokit'"):
        load_limits(write(tmp_path, 'kit = "nokit"\n' + CORNER + SPEC))


def test_missing_kit_refused(tmp_path):
    with pytest.raises(LimitsError, match="no kit"):
        load_limits(write(tmp_path, CORNER + SPEC))


def test_file_without_corners_refused(tmp_path):
    with pytest.raises(LimitsError, match="no \\[\\[corner\\]\\]"):
        load_limits(write(tmp_path, 'kit = "sky130"\n' + SPEC))


def test_corner_named_twice_refused(tmp_path):
    with pytest.raises(LimitsError, match="named twice"):
        load_limits(write(tmp_path, 'kit = "sky130"\n' + CORNER + CORNER))


def test_corner_without_supply_refused(tmp_path):
    with pytest.raises(LimitsError, match="lacks vdd"):
        load_limits(write(tmp_path, 'kit = "sky130"\n' + CORNER.replace("vdd = 1.2\n", "")))


def test_garbled_bound_refused(tmp_path):
    with pytest.raises(LimitsError, match="not a number"):
        load_limits(write(tmp_path, 'kit = "sky130"\n' + CORNER + SPEC.replace("60", '"sixty"')))


def test_garbled_and_missing_files_refused(tmp_path):
    with pytest.raises(LimitsError):
        load_limits(write(tmp_path, "[[corner]\nname = "))
    with pytest.raises(LimitsError):
        load_limits(tmp_path / "absent.toml")
