# ----------------------------------------------------------------------
# devices.py    one transistor of a sizing record
# ----------------------------------------------------------------------
from dataclasses import dataclass

MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}

# Diffusion beyond the gate on each side of a finger, as the kit's
# generator draws it with one contact row
DIFFUSION = 0.29


def finger_junctions(width):
    """Drain or source area (um2) and perimeter (um) of one finger as drawn."""
    return width * DIFFUSION, 2 * (width + DIFFUSION)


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
