# ----------------------------------------------------------------------
# design.py    sizes of the layout cells from the sizing record
# ----------------------------------------------------------------------
from .devices import MODELS, Device
from .schematic import SchematicError, load_sizes as load_record

__all__ = ["MODELS", "SIZES", "DRAWN", "Device", "DesignError", "load_sizes", "load_design"]

SIZES   = "build/design/miller_opamp.json"
DRAWN   = ("M1", "M2", "M3", "M4")


class DesignError(ValueError):
    pass


def load_design(path=SIZES):
    """The whole sizing record: devices, Cc, the nulling form and its resistor."""
    try:
        return load_record(path)
    except SchematicError as error:
        raise DesignError(str(error)) from error


def load_sizes(path=SIZES, names=DRAWN):
    """Devices of the layout cells, read from a sizing record (JSON)."""
    try:
        record = load_record(path)
    except SchematicError as error:
        raise DesignError(str(error)) from error
    return {name: record.devices[name] for name in names}
