# ----------------------------------------------------------------------
# schematic.py    amplifier netlist from a sizing record
# ----------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .devices import Device, finger_junctions
from .layout.capacitor import units
from .limits import KITS

FORMAT    = 1
CELL      = "miller_opamp"
TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE  = "miller_opamp.spice.j2"
SOURCE    = "build/design/miller_opamp.json"
OUT       = "build/cells"

NFET      = "sky130_fd_pr__nfet_01v8_lvt"
PFET      = "sky130_fd_pr__pfet_01v8_lvt"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR  = "sky130_fd_pr__res_high_po_0p35"
MODELS    = (NFET, PFET, CAPACITOR, RESISTOR)

# Model each device needs, from the body nets of the topology
DEVICES = {
    "M1":  NFET, "M2":  NFET, "M3":  PFET, "M4":  PFET, "M5":  NFET,
    "M6":  PFET, "M7":  NFET, "M8":  PFET, "M9":  NFET, "M10": PFET,
    "M11": PFET, "M12": NFET, "M13": NFET,
    "M14": NFET, "M15": PFET, "M16": PFET, "M17": NFET,
}

# Devices of each form of the nulling network. vdd and replica are the
# engine's two forms of M13's gate, and series is M13 on VDD with a
# res_high_po in series; m8 (M8 alone) and resistor (a fixed res_high_po
# in place of M8 and M13, without their bias) are drawn for the nulling
# study only.
CORE  = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M12")
CHAIN = ("M8", "M9", "M10", "M11")
FORMS = {
    "vdd":      CORE + CHAIN + ("M13",),
    "replica":  CORE + CHAIN + ("M13", "M14", "M15", "M16", "M17"),
    "series":   CORE + CHAIN + ("M13",),
    "m8":       CORE + CHAIN,
    "resistor": CORE,
}

MIN_LENGTH = 0.35
MIN_FINGER = 0.42

# Finger widths come from a division, so 1.26 / 3 must still pass
GRID_SLACK = 1e-9


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Resistor:
    model: str
    l: float


@dataclass(frozen=True)
class Sizes:
    path: Path
    kit: str
    devices: dict
    capacitor: Capacitor
    form: str = "vdd"
    resistor: Resistor = None


# ----------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------
def load_sizes(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the sizing record: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SchematicError(f"{path}: garbled sizing record: {error}") from error
    if not isinstance(data, dict):
        raise SchematicError(f"{path}: garbled sizing record: not a JSON object")

    if data.get("format") != FORMAT:
        raise SchematicError(f"{path}: format {data.get('format')!r}, this writer reads "
                             f"format {FORMAT}")
    if data.get("kit") not in KITS:
        raise SchematicError(f"{path}: kit {data.get('kit')!r}, this writer knows "
                             f"{', '.join(KITS)}")

    nulling = data.get("nulling", {"form": "vdd"})
    form = nulling.get("form") if isinstance(nulling, dict) else None
    if form not in FORMS:
        raise SchematicError(f"{path}: nulling form {form!r}, this writer draws "
                             f"{', '.join(FORMS)}")
    entries = data.get("devices")
    if not isinstance(entries, dict):
        raise SchematicError(f"{path}: no devices table")
    missing = [name for name in FORMS[form] if name not in entries]
    if missing:
        raise SchematicError(f"{path}: missing device {', '.join(missing)}")
    extra = [name for name in entries if name not in FORMS[form]]
    if extra:
        raise SchematicError(f"{path}: device {', '.join(extra)} has no place in the {form} form")
    devices = {name: _transistor(path, name, entries[name]) for name in FORMS[form]}

    if "cc" not in data:
        raise SchematicError(f"{path}: missing device cc")
    capacitor = _capacitor(path, data["cc"])
    resistor = None
    if form in ("resistor", "series"):
        if "rz" not in nulling:
            raise SchematicError(f"{path}: the {form} form lacks its resistor rz")
        resistor = _resistor(path, nulling["rz"])
    return Sizes(path, data["kit"], devices, capacitor, form, resistor)


def _number(path, name, entry, key):
    if not isinstance(entry, dict):
        raise SchematicError(f"{path}: {name} is not a table")
    if key not in entry:
        raise SchematicError(f"{path}: {name} lacks {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SchematicError(f"{path}: {name} has {key} = {value!r}, not a number")
    return value


def _model(path, name, entry, wanted):
    if not isinstance(entry, dict) or "model" not in entry:
        raise SchematicError(f"{path}: {name} lacks model")
    model = entry["model"]
    if model not in MODELS:
        raise SchematicError(f"{path}: {name} has unknown model {model!r}")
    if model != wanted:
        raise SchematicError(f"{path}: {name} has model {model}, its place needs {wanted}")
    return model


def _transistor(path, name, entry):
    model = _model(path, name, entry, DEVICES[name])
    w = float(_number(path, name, entry, "w"))
    l = float(_number(path, name, entry, "l"))
    fingers = _number(path, name, entry, "fingers")

    if not isinstance(fingers, int):
        raise SchematicError(f"{path}: {name} has {fingers!r} fingers, not a whole number")
    if fingers < 1:
        raise SchematicError(f"{path}: {name} has {fingers} fingers, needs at least 1")
    if w <= 0:
        raise SchematicError(f"{path}: {name} has W = {w:g} um, not positive")
    if l < MIN_LENGTH:
        raise SchematicError(f"{path}: {name} has L = {l:g} um, below {MIN_LENGTH:g} um")
    if w / fingers < MIN_FINGER - GRID_SLACK:
        raise SchematicError(f"{path}: {name} has fingers of {w / fingers:g} um, narrower "
                             f"than {MIN_FINGER:g} um")
    return Device(name, model, w, l, fingers)


def _resistor(path, entry):
    model = _model(path, "rz", entry, RESISTOR)
    l = float(_number(path, "rz", entry, "l"))
    if l <= 0:
        raise SchematicError(f"{path}: rz has L = {l:g} um, not positive")
    return Resistor(model, l)


def _capacitor(path, entry):
    model = _model(path, "cc", entry, CAPACITOR)
    w = float(_number(path, "cc", entry, "w"))
    l = float(_number(path, "cc", entry, "l"))
    if w <= 0 or l <= 0:
        raise SchematicError(f"{path}: cc has W = {w:g} um and L = {l:g} um, not both positive")
    return Capacitor(model, w, l)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def junctions(device):
    # Every finger is drawn alone with its own drain and source, as in the layout
    area, perimeter = finger_junctions(device.w / device.fingers)
    return {
        "ad": device.fingers * area,
        "as": device.fingers * area,
        "pd": device.fingers * perimeter,
        "ps": device.fingers * perimeter,
    }


def _fields(device):
    fields = {"model": device.model, "w": f"{device.w:g}", "l": f"{device.l:g}",
              "nf": str(device.fingers)}
    fields.update({key: f"{value:g}" for key, value in junctions(device).items()})
    return fields


def render(sizes, source):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, autoescape=False,
                                     trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    capacitor = sizes.capacitor
    count, width, length = units(capacitor.w, capacitor.l)
    return environment.get_template(TEMPLATE).render(
        cell=CELL,
        source=str(source),
        template=f"launchsize/templates/{TEMPLATE}",
        devices={name: _fields(device) for name, device in sizes.devices.items()},
        cc={"model": capacitor.model, "count": count, "w": f"{width:g}", "l": f"{length:g}"},
        form=sizes.form,
        rz=({"model": sizes.resistor.model, "l": f"{sizes.resistor.l:g}"}
            if sizes.resistor else None),
    )


def write(sizes, source, out_path):
    out_path = Path(out_path)
    text = render(sizes, source)
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(text)
    except OSError as error:
        raise SchematicError(f"{out_path}: cannot write the netlist: {error.strerror}") from error
    return out_path


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def _arguments(parser):
    parser.add_argument("sizes", nargs="?", default=SOURCE, help="sizing record (JSON)")
    parser.add_argument("--out", default=OUT, help=f"folder of {CELL}.spice")


def run(options):
    try:
        sizes = load_sizes(options.sizes)
        path = write(sizes, options.sizes, Path(options.out) / f"{CELL}.spice")
    except SchematicError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    print(f"netlist: {path}")
    return 0


def add_command(subparsers):
    command = subparsers.add_parser("netlist", help="amplifier netlist from a sizing record")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.schematic")
    _arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
