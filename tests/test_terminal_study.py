# ----------------------------------------------------------------------
# test_terminal_study.py    single-finger cells of the terminal study
# ----------------------------------------------------------------------
import tomllib

import klayout.db as db
import pytest

from launchsize.studies.terminal import (DIFF, LICON, Finger, Row, config, contact_column,
                                         fingers, schematic, script, table)


def test_cases_cover_both_polarities():
    cases = fingers((15, 24.2), 1.5)
    assert [finger.cell for finger in cases] == [
        "terminal_p_15_1p5", "terminal_p_24p2_1p5", "terminal_n_15_1p5", "terminal_n_24p2_1p5"]
    assert cases[0].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert cases[2].model == "sky130_fd_pr__nfet_01v8_lvt"


def test_one_script_draws_and_writes_every_cell():
    cases = fingers((24, 24.2), 1.5)
    text = script(cases).text()

    # Each finger size is drawn once by the kit's generator
    assert text.count("sky130::sky130_fd_pr__pfet_01v8_lvt_draw") == 2
    assert text.count("sky130::sky130_fd_pr__nfet_01v8_lvt_draw") == 2
    for finger in cases:
        assert f"gds write {finger.cell}\n" in text
    assert text.rstrip().endswith("quit -noprompt")


def test_schematic_and_configuration():
    finger = Finger("p", 24, 1.5)
    assert "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt L=1.5 W=24 nf=1" in schematic(finger)

    read = tomllib.loads(config([finger, Finger("n", 24, 1.5)], "build/terminal"))
    assert read["kind"] == "analog"
    assert read["library"]["cells"] == ["terminal_p_24_1p5", "terminal_n_24_1p5"]
    assert read["library"]["layout"] == "build/terminal/gds/{cell}.gds"
    assert read["library"]["parasitics"] == "rc"


def _column_cell(path, cell, count):
    # Two columns of 0.17 um cuts at a pitch of 0.34 um on one diffusion
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    licon, diff = layout.layer(*LICON), layout.layer(*DIFF)
    height = count * 340
    top.shapes(diff).insert(db.Box(-1000, -100, 1000, height + 100))
    for x in (-800, 800):
        for index in range(count):
            y = index * 340
            top.shapes(licon).insert(db.Box(x - 85, y, x + 85, y + 170))
    layout.write(str(path))


@pytest.mark.parametrize("count, offset", [(5, 0.0), (6, 0.17)])
def test_contact_column(tmp_path, count, offset):
    finger = Finger("p", 1, 1)
    path = tmp_path / "column.gds"
    _column_cell(path, finger.cell, count)
    assert contact_column(path, finger) == (count, pytest.approx(offset))


def test_table():
    text = table([Row(Finger("p", 24, 1.5), 70, 0.17, 210.2, 211.5)])
    assert "terminal_p_24_1p5" in text
    assert "210.20" in text and "211.50" in text
