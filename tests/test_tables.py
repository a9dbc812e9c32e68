# ----------------------------------------------------------------------
# test_tables.py    table files, refusals and look-up bounds
# ----------------------------------------------------------------------
import json
import re
import shutil

import numpy as np
import pytest

from launchsize import tables
from launchsize.__main__ import main
from launchsize.rawfile import RawFileError, read_raw
from launchsize.tables import TableCorner, TableError

TT = TableCorner("tt", "tt", 27.0)
DEVICE = "nfet_01v8_lvt"


@pytest.fixture
def built(root):
    path = tables.table_path(root / "build/tables", DEVICE, "tt")
    assert path.is_file(), f"{path} is missing: run `make tables` first"
    return path


@pytest.fixture
def copy(built, tmp_path):
    shutil.copy(built, tmp_path / built.name)
    return tmp_path


def rewrite(folder, change):
    """Apply change(arrays, meta) to the table in folder."""
    path = tables.table_path(folder, DEVICE, "tt")
    with np.load(path) as content:
        arrays = {name: content[name] for name in content.files}
    meta = json.loads(str(arrays.pop("meta")))
    change(arrays, meta)
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez(path.with_suffix(""), **arrays)


def refused(folder, pattern, device=DEVICE, corner=TT, kit="sky130"):
    with pytest.raises(TableError, match=pattern):
        tables.load_table(folder, device, corner, kit)


# ----------------------------------------------------------------------
# Files that must be refused
# ----------------------------------------------------------------------
def test_a_whole_table_loads(copy):
    table = tables.load_table(copy, DEVICE, TT, "sky130")
    assert table.meta["device"] == DEVICE
    assert table.meta["ngspice"]


def test_a_missing_table_is_refused(tmp_path):
    refused(tmp_path, "is missing")


def test_a_garbled_file_is_refused(copy):
    tables.table_path(copy, DEVICE, "tt").write_bytes(b"not a table\n" * 40)
    refused(copy, "garbled")


def test_a_cut_file_is_refused(copy):
    path = tables.table_path(copy, DEVICE, "tt")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    refused(copy, "garbled")


def test_a_table_without_an_array_is_refused(copy):
    rewrite(copy, lambda arrays, meta: arrays.pop("gm"))
    refused(copy, "garbled: gm is missing")


def test_a_table_with_a_nan_is_refused(copy):
    def plant(arrays, meta):
        arrays["id"][2, 1, 10, 50] = np.nan
    rewrite(copy, plant)
    refused(copy, "garbled: id is not finite")


def test_a_noise_gap_that_the_sweep_did_not_leave_is_refused(copy):
    def plant(arrays, meta):
        arrays["thermal_100k"][0, 0, 1, 10] = np.nan
    rewrite(copy, plant)
    refused(copy, "noise points are missing")


def test_a_table_of_another_grid_is_refused(copy):
    def change(arrays, meta):
        arrays["grid_vds"] = arrays["grid_vds"] * 1.01
    rewrite(copy, change)
    refused(copy, "another grid")


def test_a_table_of_other_kit_models_is_refused(copy):
    def change(arrays, meta):
        meta["checksum"] = "0" * 64
    rewrite(copy, change)
    refused(copy, "other kit models")


def test_a_table_of_another_kit_is_refused(copy):
    def change(arrays, meta):
        meta["kit"] = "nokit"
    rewrite(copy, change)
    refused(copy, "built for kit 'nokit'")


def test_the_kit_nokit_is_refused(copy):
    refused(copy, "unknown kit 'nokit'", kit="nokit")
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.library("nokit")


def test_an_unknown_device_is_refused(copy):
    refused(copy, "no device named 'nfet_01v8_xyz'", device="nfet_01v8_xyz")


def test_a_table_of_another_temperature_is_refused(copy):
    refused(copy, "built for temp 27.0, not 125.0", corner=TableCorner("tt", "tt", 125.0))


def test_a_table_with_a_swapped_sign_is_refused(copy):
    def change(arrays, meta):
        arrays["id"] = -arrays["id"]
    rewrite(copy, change)
    refused(copy, "no drain current")


# ----------------------------------------------------------------------
# Corners of the design
# ----------------------------------------------------------------------
def design(tmp_path, root, limits_text=None, crossings=""):
    (tmp_path / "designs").mkdir()
    (tmp_path / "signoff").mkdir()
    limits = limits_text or (root / "signoff/opamp.limits.toml").read_text()
    (tmp_path / "signoff/opamp.limits.toml").write_text(limits)
    path = tmp_path / "designs/opamp.toml"
    path.write_text('[inputs]\nlimits = "signoff/opamp.limits.toml"\n' + crossings)
    return path


def test_corners_are_the_locked_ones_then_the_crossings(root):
    kit, corners = tables.table_corners(root / "designs/opamp.toml")
    names = [corner.name for corner in corners]
    assert kit == "sky130"
    assert names[:6] == ["tt", "ss_hot", "ff_cold", "tt_cold", "tt_hot", "ss_room"]
    assert set(names[6:]) == {"ss_cold", "ff_hot", "ff_room"}
    hot = corners[names.index("ff_hot")]
    assert (hot.process, hot.temp) == ("ff", 125.0)


def test_a_corner_named_twice_is_refused(tmp_path, root):
    twice = '[[tables.crossing]]\nname = "tt"\nprocess = "tt"\ntemp = 50\n'
    with pytest.raises(TableError, match="given twice"):
        tables.table_corners(design(tmp_path, root, crossings=twice))


def test_limits_of_the_kit_nokit_are_refused(tmp_path, root):
    text = (root / "signoff/opamp.limits.toml").read_text()
    text = re.sub(r'^kit\s*=.*$', 'kit  = "nokit"', text, flags=re.M)
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.table_corners(design(tmp_path, root, limits_text=text))


def test_missing_limits_are_refused(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text('[inputs]\nlimits = "signoff/none.limits.toml"\n')
    with pytest.raises(TableError, match="none.limits.toml"):
        tables.table_corners(path)


def test_an_unknown_corner_on_the_command_line_fails(capsys):
    assert main(["tables", "designs/opamp.toml", "--corner", "xx_cold"]) == 2
    assert "no corner named xx_cold" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Look-up bounds
# ----------------------------------------------------------------------
@pytest.fixture
def table(built):
    return tables.load_table(built.parent, DEVICE, TT, "sky130")


@pytest.mark.parametrize("l,gm_id,vds,vsb,message", [
    (0.349, 12, 0.6, 0.0, "ln L"),
    (4.01, 12, 0.6, 0.0, "ln L"),
    (1.0, 12, 0.049, 0.0, "VDS = 0.049"),
    (1.0, 12, 1.201, 0.0, "VDS = 1.201"),
    (1.0, 12, 0.6, 1.01, "VSB = 1.01"),
    (1.0, 12, 0.6, -0.01, "VSB = -0.01"),
])
def test_a_look_up_just_outside_the_table_fails(table, l, gm_id, vds, vsb, message):
    with pytest.raises(TableError, match=re.escape(message)):
        table.lookup(l, gm_id, vds, vsb, noise=False)


@pytest.mark.parametrize("l,vds,vsb", [(0.35, 0.6, 0.0), (4.0, 0.6, 0.0), (1.0, 0.05, 0.0),
                                       (1.0, 1.2, 0.0), (1.0, 0.6, 0.8)])
def test_a_look_up_at_the_table_edge_works(table, l, vds, vsb):
    assert table.lookup(l, 12, vds, vsb, noise=False).id > 0


def test_gm_id_just_past_the_peak_fails(table):
    # Peak of the one curve behind L 1 um, VSB 0, VDS 0.6 V
    peak = np.nanmax(table.data["gm"][5, 0, 12] / table.data["id"][5, 0, 12])
    assert table.lookup(1.0, peak * 0.999, 0.6, 0.0, noise=False).id > 0
    with pytest.raises(TableError, match="outside the table"):
        table.lookup(1.0, peak * 1.001, 0.6, 0.0, noise=False)


def test_noise_outside_its_grid_fails_and_can_be_left_out(table):
    with pytest.raises(TableError, match="VSB of the noise grid"):
        table.lookup(1.0, 12, 0.6, 0.7)
    point = table.lookup(1.0, 12, 0.6, 0.7, noise=False)
    assert np.isnan(point.thermal_100k) and point.id > 0


def test_a_look_up_across_the_native_jump_fails(root):
    corner = TableCorner("tt", "tt", 27.0)
    native = tables.load_table(root / "build/tables", "nfet_03v3_nvt", corner, "sky130")
    with pytest.raises(TableError, match="jump"):
        native.lookup(0.55, 10, 0.6, 0.0)
    with pytest.raises(TableError, match="jump"):
        native.triode(0.55, 0.3)
    assert native.lookup(0.6, 10, 0.6, 0.0).id > 0
    assert native.lookup(0.5, 10, 0.6, 0.0).id > 0


def test_a_grid_point_returns_the_stored_values(table):
    # L 1 um, VSB 0, VDS 0.6 V (index 12), VGS 0.7 V (index 70)
    stored = {name: table.data[name][5, 0, 12, 70] for name in ("id", "gm", "gds", "cgg")}
    point = table.lookup(1.0, stored["gm"] / stored["id"], 0.6, 0.0)
    assert point.vgs == pytest.approx(0.7, abs=1e-4)
    for name, value in stored.items():
        assert getattr(point, name) == pytest.approx(value, rel=1e-3), name
    assert point.gtriode == pytest.approx(table.data["gtriode"][5, 0, 70], rel=1e-6)


def test_figures_move_the_right_way_with_gm_id(table):
    strong = table.lookup(1.0, 6, 0.6, 0.0)
    weak = table.lookup(1.0, 20, 0.6, 0.0)
    assert strong.vgs > weak.vgs
    assert strong.id > 10 * weak.id
    assert strong.ft > weak.ft
    assert strong.gm_gds < weak.gm_gds


def test_flicker_falls_as_the_kit_exponent_says(root, table):
    # Gate-referred flicker power goes as 1/f^EF, so it falls by 100^EF
    # from 100 kHz to 10 MHz; EF is read from the kit's model file
    models = tables.library("sky130").parent / "continuous/models_fet.spice"
    text = models.read_text()
    start = text.index(".model nlowvt_model.1 ")
    exponent = float(re.search(r"\bef\s*=\s*(\S+)", text[start:]).group(1))
    point = table.lookup(1.0, 12, 0.6, 0.0)
    assert point.flicker_100k / point.flicker_10m == pytest.approx(100**exponent, rel=0.02)
    assert point.thermal_10m == pytest.approx(point.thermal_100k, rel=0.02)


# ----------------------------------------------------------------------
# Peak of gm/ID
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values,kept", [
    ([1.0, 3.0, 2.0, 1.0], [1, 2, 3]),
    ([3.0, 1.0, 2.0, 0.5], [0, 1]),
    ([1.0, 2.0, 3.0], [2]),
    ([np.nan, 2.0, 1.0], [1, 2]),
])
def test_the_falling_part_starts_at_the_peak(values, kept):
    assert tables._falling(np.array(values)).tolist() == kept


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------
def raw_plot(name, names, values, complex_values=False):
    flags = "complex" if complex_values else "real"
    header = [f"Title: test", f"Plotname: {name}", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
    data = np.array(values, dtype=complex if complex_values else float)
    if complex_values:
        data = np.stack([data.real, data.imag], axis=-1)
    return ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()


def test_raw_plots_are_read_in_order(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot("DC", ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 2.0]])
                     + raw_plot("AC", ["frequency", "i(vm0)"], [[1e5, 1 + 2j]], True))
    dc, ac = read_raw(path)
    assert dc["v(d)"].tolist() == [1.0, 2.0]
    assert ac["i(vm0)"][0] == 1 + 2j


def test_a_cut_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_plot("DC", ["v(g)", "v(d)"], [[0.0, 1.0], [0.5, 2.0]])[:-8])
    with pytest.raises(RawFileError, match="cut short"):
        read_raw(path)


def test_a_raw_file_without_a_count_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_plot("DC", ["v(g)"], [[0.0]]).replace(b"No. Points", b"Points"))
    with pytest.raises(RawFileError, match="header without"):
        read_raw(path)


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "one.raw"
    path.write_bytes(raw_plot("DC", ["v(g)"], [[0.0]]))
    with pytest.raises(RawFileError, match="no vector 'v\\(d\\)'"):
        read_raw(path)[0]["v(d)"]
