# ----------------------------------------------------------------------
# design.py    design inputs read from designs/*.toml
# ----------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def finger_w(self):
        return self.w / self.fingers


def load_design(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error

    devices = {}
    for name, entry in data.get("device", {}).items():
        devices[name] = _device(path, name, entry)
    if not devices:
        raise DesignError(f"{path}: no [device.*] tables")
    return devices


def _device(path, name, entry):
    missing = {"model", "w", "l", "fingers"} - set(entry)
    if missing:
        raise DesignError(f"{path}: {name} lacks {', '.join(sorted(missing))}")
    if entry["model"] not in MODELS:
        raise DesignError(f"{path}: {name} has unknown model {entry['model']}")

    device = Device(name, entry["model"], float(entry["w"]), float(entry["l"]),
                    int(entry["fingers"]))

    # Minimum sizes of the lvt devices, and the 0.35 um floor of the amplifier
    if device.l < 0.35:
        raise DesignError(f"{path}: {name} has L = {device.l} um, below 0.35 um")
    if device.fingers < 1 or device.finger_w < 0.42:
        raise DesignError(f"{path}: {name} has a finger narrower than 0.42 um")
    return device
