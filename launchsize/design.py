# ----------------------------------------------------------------------
# design.py    sizes of the layout cells from the sizing record
# ----------------------------------------------------------------------
from dataclasses import dataclass

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}

SIZES   = "build/design/miller_opamp.json"
DRAWN   = ("M1", "M2", "M3", "M4")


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


def load_sizes(path=SIZES, names=DRAWN):
    """Devices of the layout cells, read from a sizing record (JSON)."""
    # Imported here: schematic imports Device from this module
    from .schematic import SchematicError, load_sizes as load_record

    try:
        record = load_record(path)
    except SchematicError as error:
        raise DesignError(str(error)) from error
    return {name: record.devices[name] for name in names}
