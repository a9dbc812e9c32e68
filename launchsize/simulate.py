# ----------------------------------------------------------------------
# simulate.py    one ngspice run of a bench deck at one point
# ----------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from .amplifier import Condition
from .tables import LIBRARIES, pdk_root

TIMEOUT = 600
LOG     = "run.log"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def corner_library(condition, kit="sky130"):
    """Model lines of one point; low or high passives swap the kit's R and C files."""
    library = pdk_root() / LIBRARIES[kit]
    if not library.is_file():
        raise SimulationError(f"no kit library {library}")
    if condition.passives == "nom":
        lines = [f'.lib "{library}" {condition.process}']
    else:
        # The kit has no section of ss or ff transistors with shifted passives
        lines, inside = [], False
        for line in library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", condition.process]:
                inside = True
                continue
            if words[:2] == [".endl", condition.process]:
                break
            if inside:
                line = line.replace("parameters_res_nom", f"parameters_res_{condition.passives}")
                line = line.replace("parameters_cap_nom", f"parameters_cap_{condition.passives}")
                line = line.replace("res_typical__cap_typical",
                                    f"res_{condition.passives}__cap_{condition.passives}")
                line = re.sub(r"^\.include\s+", f".include {library.parent}/", line)
                lines.append(line)
        if not any(f"parameters_cap_{condition.passives}" in line for line in lines):
            raise SimulationError(f"no section {condition.process} in {library}")
    lines += [f".temp {condition.temp:g}", f".param vdd = {condition.vdd:g}"]
    return "\n".join(lines) + "\n"


def run_deck(deck, netlist, condition, folder, kit="sky130", timeout=TIMEOUT):
    """Figures that a deck prints as 'name = number', run at one point in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    title, _, body = text.partition("\n")
    (folder / "corner.spice").write_text(corner_library(condition, kit))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.sp").write_text(f"{title}\n.include corner.spice\n.include {Path(netlist).resolve()}\n"
                                   f"{body}")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice not found") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from error
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {errors[:3] or done.returncode}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def condition(name, process, temp, vdd, passives="nom"):
    return Condition(name, process, float(temp), float(vdd), passives)
