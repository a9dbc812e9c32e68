# ----------------------------------------------------------------------
# magic.py    Magic Tcl script writer for SKY130 cells
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

# Magic's internal grid in the sky130A tech is 5 nm
GRID_UM = 0.005


def internal(value_um):
    steps = round(value_um / GRID_UM)
    if abs(steps * GRID_UM - value_um) > 1e-6:
        raise ValueError(f"{value_um} um is off the {GRID_UM} um grid")
    return steps


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM


class Script:
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.made = set()     # cells already drawn by this script

    def emit(self, line=""):
        self.lines.append(line)

    def comment(self, text):
        self.emit()
        self.emit(f"# {text}")

    def box(self, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.emit(f"box values {internal(left)} {internal(bottom)} "
                  f"{internal(right)} {internal(top)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.emit(f"paint {layer}")

    def via(self, kind, x, y, size):
        # The kit's via procedures paint the cut and the metal enclosures
        half = size / 2
        self.box(x - half, y - half, x + half, y + half)
        self.emit(f"sky130::{kind}_draw")

    def label(self, name, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.emit(f"label {name} c {layer}")
        self.emit("port make")

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass
class Drawn:
    """A cell as the layout and netlist writers take it."""
    cell: str
    title: str
    ports: list
    script: Script
    instances: list       # netlist lines, one for each device


def magic_command(pdk_root, tcl):
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise FileNotFoundError(f"no Magic start-up file at {rcfile}")
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)]


def run_magic(pdk_root, tcl, workdir, log):
    command = magic_command(pdk_root, Path(tcl).resolve())
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=workdir, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=environment, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"magic exited {result.returncode}, see {log}")
