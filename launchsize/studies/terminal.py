# ----------------------------------------------------------------------
# terminal.py    terminal resistance of single fingers in Magic's extraction
# ----------------------------------------------------------------------
import argparse
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import wiring
from ..layout.magic import Script, run_magic
from ..layout.matched import GENERATOR, MatchedArray, Role, draw_cell

OUT    = "build/terminal"
CONFIG = "terminal.toml"
LENGTH = 1.5

# Finger widths in um, drawn in both polarities, those of the amplifier
# among them. M8, M6 and M3/M4 have fingers of 15, 24 and 26 um, and
# 24.2 um has one contact cut more than 24 um.
WIDTHS = (6, 8, 12, 13.5, 15, 24, 24.2, 26, 33)

# GDS layers of the diffusion contact
LICON = (66, 44)
DIFF  = (65, 20)


@dataclass(frozen=True)
class Finger:
    polarity: str
    width: float
    length: float

    @property
    def cell(self):
        return f"terminal_{self.polarity}_{self.width:g}_{self.length:g}".replace(".", "p")

    @property
    def model(self):
        return GENERATOR[self.polarity]


def fingers(widths=WIDTHS, length=LENGTH):
    return [Finger(polarity, width, length) for polarity in ("p", "n") for width in widths]


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def array(finger):
    """One finger, strapped to its buses as matched.py does in every cell."""
    return MatchedArray(
        cell=finger.cell, polarity=finger.polarity, width=finger.width, length=finger.length,
        rows=["A"],
        roles={"A": Role("M1", gate="G", drain="D", source="S")},
        ring_net="B",
        gate_buses=[["G"]],
        channel_buses=[["D", "S"]],
        ports=["B", "D", "G", "S"])


def script(cases):
    text = Script("terminal")
    text.emit("drc off")
    text.emit("snap internal")
    for finger in cases:
        draw_cell(text, array(finger))
        text.emit(f"gds write {finger.cell}")
    text.emit("quit -noprompt")
    return text


def schematic(finger):
    return (f"* {finger.cell}, one finger for the terminal study\n"
            f".subckt {finger.cell} B D G S\n"
            f"XM1 D G S B {finger.model} L={finger.length:g} W={finger.width:g} nf=1\n"
            f".ends {finger.cell}\n")


def config(cases, out):
    names = ", ".join(f'"{finger.cell}"' for finger in cases)
    return ("# ----------------------------------------------------------------------\n"
            "# terminal.toml    single fingers for signoff extract\n"
            "# ----------------------------------------------------------------------\n"
            'kind = "analog"\n'
            'kit  = "sky130"\n'
            "\n"
            "[library]\n"
            f"cells      = [{names}]\n"
            f'layout     = "{out}/gds/{{cell}}.gds"\n'
            f'schematic  = "{out}/cells/{{cell}}.spice"\n'
            'parasitics = "rc"\n')


def draw(cases, out, pdk_root):
    out = Path(out)
    work, gds, cells = out / "layout", out / "gds", out / "cells"
    for folder in (work, gds, cells):
        folder.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*.mag"):
        stale.unlink()

    tcl = work / "terminal.tcl"
    tcl.write_text(script(cases).text())
    run_magic(pdk_root, tcl, work, work / "terminal.log")
    for finger in cases:
        shutil.move(work / f"{finger.cell}.gds", gds / f"{finger.cell}.gds")
        (cells / f"{finger.cell}.spice").write_text(schematic(finger))
    (out / CONFIG).write_text(config(cases, out))
    return out / CONFIG


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def contact_column(path, finger):
    """Count of diffusion contact cuts beside the gate on the source side,
    and the distance in um from the middle of the gate edge to the nearest
    cut centre."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(finger.cell)
    shapes = {}
    for layer in (LICON, DIFF):
        index = layout.find_layer(*layer)
        shapes[layer] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    cuts = [polygon.bbox() for polygon in (shapes[LICON] & shapes[DIFF]).each()]
    if not cuts:
        raise ValueError(f"{path}: no diffusion contact")
    middle_x = sum(box.center().x for box in cuts) / len(cuts)
    column = [box for box in cuts if box.center().x > middle_x]
    centres = sorted(box.center().y for box in column)
    middle_y = (centres[0] + centres[-1]) / 2
    nearest = min(abs(y - middle_y) for y in centres)
    return len(column), nearest * layout.dbu


@dataclass(frozen=True)
class Row:
    finger: Finger
    cuts: int
    offset_um: float
    drain_ohm: float
    source_ohm: float


def read(cases, out, extracted):
    rows = []
    for finger in cases:
        cuts, offset = contact_column(Path(out) / "gds" / f"{finger.cell}.gds", finger)
        found = {row.net: row.least_ohm
                 for row in wiring.terminals(Path(extracted) / f"{finger.cell}.spice")}
        if set(found) != {"D", "S"}:
            raise ValueError(f"{extracted}/{finger.cell}.spice: terminals on {sorted(found)}")
        rows.append(Row(finger, cuts, offset, found["D"], found["S"]))
    return rows


def table(rows):
    lines = [f"{'cell':<24} {'W':>6} {'L':>5} {'cuts':>5} {'offset (um)':>12} "
             f"{'drain (ohm)':>12} {'source (ohm)':>13}"]
    for row in rows:
        finger = row.finger
        lines.append(f"{finger.cell:<24} {finger.width:>6g} {finger.length:>5g} {row.cuts:>5} "
                     f"{row.offset_um:>12.3f} {row.drain_ohm:>12.2f} {row.source_ohm:>13.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchsize.studies.terminal",
                                     description="terminal resistance of single fingers")
    parser.add_argument("step", choices=("draw", "read"))
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--extracted", default=f"{OUT}/extracted",
                        help="folder of CELL.spice written by signoff extract --to")
    options = parser.parse_args(argv)
    cases = fingers()

    if options.step == "draw":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("terminal: PDK_ROOT is not set", file=sys.stderr)
            return 2
        print(f"terminal: {draw(cases, options.out, pdk_root)}")
        return 0

    try:
        rows = read(cases, options.out, options.extracted)
    except (OSError, ValueError) as error:
        print(f"terminal: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
