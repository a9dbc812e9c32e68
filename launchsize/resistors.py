# ----------------------------------------------------------------------
# resistors.py    poly resistor table swept from the kit
# ----------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import simulate
from .limits import LimitsError, check_kit
from .rawfile import RawFileError, read_raw
from .tables import TableError, model_checksum, ngspice_version, pdk_root, SPICEINIT

FORMAT  = 1
NAME    = "res_high_po_0p35"
MODEL   = f"sky130_fd_pr__{NAME}"
FILE    = f"{NAME}.json"
LENGTHS = (0.5, 5.0)            # um, the two drawn lengths swept
TEMPS   = (-40.0, 125.0, 5.0)   # first, last and step of the temperature sweep, C
DRIVE   = 0.1                   # V across each resistor
TIMEOUT = 300


def key(process, passives):
    return f"{process}/{passives}"


def deck(process):
    lines = [f"{NAME} against temperature at {process}", ""]
    for index, length in enumerate(LENGTHS):
        lines += [f"V{index} r{index} 0 {DRIVE:g}",
                  f"XR{index} r{index} 0 0 {MODEL} l={length:g}"]
    first, last, step = TEMPS
    lines += ["", ".control", "set filetype = binary", f"dc temp {first:g} {last:g} {step:g}",
              "write sweep.raw " + " ".join(f"i(v{index})" for index in range(len(LENGTHS))),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(process, passives, kit, out):
    """Resistance of the two lengths over temperature at one process and R file."""
    folder = Path(out) / "run" / f"{NAME}_{process}_{passives}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    condition = simulate.condition(key(process, passives), process, 27, 1.2, passives)
    try:
        corner = simulate.corner_library(condition, kit)
    except simulate.SimulationError as error:
        raise TableError(str(error)) from error
    title, _, body = deck(process).partition("\n")
    (folder / ".spiceinit").write_text((pdk_root() / SPICEINIT).read_text() + "set num_threads=1\n")
    (folder / "run.sp").write_text(f"{title}\n{corner}{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise TableError(f"{NAME} at {key(process, passives)}: ngspice ran past "
                             f"{TIMEOUT} s") from error
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {NAME} at {key(process, passives)} "
                         f"(exit {result.returncode}), see {folder / 'ngspice.log'}")
    try:
        plot = read_raw(folder / "sweep.raw")[-1]
        temps = np.real(plot["temp-sweep"])
        ohms = [DRIVE / -np.real(plot[f"i(v{index})"]) for index in range(len(LENGTHS))]
    except RawFileError as error:
        raise TableError(f"{NAME} at {key(process, passives)}: {error}") from error
    return {"temps": temps.tolist(), "ohms": [values.tolist() for values in ohms]}


def build(kit, conditions, out, jobs=1):
    """One sweep for each (process, passives) pair, written to one file."""
    try:
        check_kit(kit, "tables")
    except LimitsError as error:
        raise TableError(str(error)) from error
    pairs = sorted({(process, passives) for process, passives in conditions})
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda pair: sweep(*pair, kit, out), pairs))
    content = {
        "format": FORMAT, "kit": kit, "model": MODEL, "lengths": list(LENGTHS),
        "ngspice": ngspice_version(),
        "checksums": {process: model_checksum(kit, process) for process in {p for p, _ in pairs}},
        "sweeps": {key(*pair): entry for pair, entry in zip(pairs, found)},
    }
    path = Path(out) / FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content, indent=1) + "\n")
    return path


class ResistorTable:
    """Resistance of the poly resistor by length, process, R file and temperature."""

    def __init__(self, content, where):
        self.where = where
        self.sweeps = {}
        lengths = content["lengths"]
        for name, entry in content["sweeps"].items():
            temps = np.asarray(entry["temps"], dtype=float)
            ohms = [np.asarray(values, dtype=float) for values in entry["ohms"]]
            if (len(temps) < 2 or np.any(np.diff(temps) <= 0) or len(ohms) != len(lengths)
                    or any(len(values) != len(temps) or not np.all(values > 0) for values in ohms)):
                raise TableError(f"{where}: the sweep {name} is garbled")
            self.sweeps[name] = (temps, lengths, ohms)

    def warm(self):
        """Nothing to build ahead of the engine's workers."""

    def resistance(self, length, condition):
        """Ohms of one device of this drawn length at one point, linear in length."""
        name = key(condition.process, condition.passives)
        if name not in self.sweeps:
            raise TableError(f"{self.where}: no sweep of {NAME} at {name}")
        temps, lengths, ohms = self.sweeps[name]
        if not temps[0] <= condition.temp <= temps[-1]:
            raise TableError(f"{self.where}: {condition.temp:g} C is outside {temps[0]:g} to "
                             f"{temps[-1]:g} C")
        if not length > 0 or not math.isfinite(length):
            raise TableError(f"{self.where}: length {length}")
        short, long = (float(np.interp(condition.temp, temps, values)) for values in ohms)
        return short + (long - short) * (length - lengths[0]) / (lengths[1] - lengths[0])


def load(out, kit):
    path = Path(out) / FILE
    try:
        check_kit(kit, "tables")
    except LimitsError as error:
        raise TableError(str(error)) from error
    try:
        content = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"no table of {NAME}: {path} is missing (run `launchsize tables`)") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path} is garbled: {error}") from error
    try:
        if content["format"] != FORMAT or content["kit"] != kit or content["model"] != MODEL:
            raise TableError(f"{path} was built for another format, kit or model")
        for process, checksum in content["checksums"].items():
            if model_checksum(kit, process) != checksum:
                raise TableError(f"{path} was built from other kit models at {process}")
        return ResistorTable(content, path)
    except TableError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} is garbled: {error}") from error
