# ----------------------------------------------------------------------
# limits.py    locked specification read from signoff/*.limits.toml
# ----------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Kits on this machine; device models stay in devices.MODELS
KITS = ("sky130",)


class LimitsError(ValueError):
    pass


def check_kit(kit, where):
    if kit not in KITS:
        raise LimitsError(f"{where}: unknown kit {kit!r}, known: {', '.join(sorted(KITS))}")
    return kit


@dataclass(frozen=True)
class Limits:
    path: Path
    kit: str
    corners: dict
    specs: dict

    def corner(self, name):
        if name not in self.corners:
            raise LimitsError(f"{self.path}: no corner named {name}")
        return self.corners[name]

    def bound(self, spec, side):
        entry = self.specs.get(spec)
        if entry is None:
            raise LimitsError(f"{self.path}: no spec row named {spec}")
        if side not in entry:
            raise LimitsError(f"{self.path}: spec row {spec} has no {side} bound")
        return entry[side]


def named_limits(design_path, design):
    """The limits file that a design file names under [inputs], read. A
    relative name is taken from the project root, above designs/."""
    name = design.get("inputs", {}).get("limits")
    if not isinstance(name, str):
        raise LimitsError(f"{design_path}: [inputs] names no limits file")
    path = Path(name)
    if not path.is_absolute():
        path = Path(design_path).resolve().parent.parent / path
    return load_limits(path)


def passives(entry, where):
    """The shift of R and C that a corner names: nom, low or high for both."""
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    if res != cap or cap not in ("nom", "low", "high"):
        raise LimitsError(f"{where}: res {res!r} and cap {cap!r} must be one of nom, low, high, "
                          "and equal")
    return cap


def load_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: {error}") from error

    if "kit" not in data:
        raise LimitsError(f"{path}: no kit")
    kit = check_kit(data["kit"], path)

    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in corners:
            raise LimitsError(f"{path}: corner without a name, or named twice")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise LimitsError(f"{path}: corner {name} lacks {key}")
        _number(path, f"corner {name} vdd", entry["vdd"], positive=True)
        _number(path, f"corner {name} temp", entry["temp"])
        corners[name] = entry
    if not corners:
        raise LimitsError(f"{path}: no [[corner]] tables")

    specs = {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in specs:
            raise LimitsError(f"{path}: spec row without a name, or named twice")
        for side in ("min", "max"):
            if side in entry:
                _number(path, f"spec {name} {side}", entry[side])
        specs[name] = entry
    return Limits(path, kit, corners, specs)


def _number(path, what, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: {what} is not a number: {value!r}")
    if positive and value <= 0:
        raise LimitsError(f"{path}: {what} must be positive, not {value}")
    return float(value)
