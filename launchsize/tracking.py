# ----------------------------------------------------------------------
# tracking.py    nulling bias check on a simulated operating point
# ----------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .verify import (DESIGN, NETLIST, PREDICTED, VerifyError, has_poly, load_design,
                     load_predictions, predicted, simulated_rz_gm6, simulated_value)

POINTS = "build/design/operating_points.json"


@dataclass(frozen=True)
class Settings:
    corners: tuple          # where M9 is held saturated and VB follows VA
    vb_va_mv: float
    margin9_mv: float
    rz_tolerance: float
    locked: tuple           # every locked corner, for Rz gm6


@dataclass(frozen=True)
class Item:
    corner: str
    figure: str
    value: float
    bound: str
    distance: float         # from the bound, positive on the holding side

    @property
    def passed(self):
        return self.distance >= 0


def load_settings(design):
    corners, _, data = load_design(design)
    locked = tuple(corner.name for corner in corners)
    named = data.get("bias", {}).get("margin9_corners")
    if not isinstance(named, list) or not named:
        raise VerifyError(f"{design}: [bias] names no margin9_corners")
    unknown = [name for name in named if name not in locked]
    if unknown:
        raise VerifyError(f"{design}: [bias] margin9_corners names {', '.join(map(str, unknown))}, "
                          "which is no locked corner")
    section = data.get("tracking", {})
    values = {}
    for key in ("vb_va_mv", "margin9_mv", "rz_gm6_tolerance"):
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise VerifyError(f"{design}: [tracking] {key} is missing or not a positive number")
        values[key] = float(value)
    return Settings(tuple(named), values["vb_va_mv"], values["margin9_mv"],
                    values["rz_gm6_tolerance"], locked)


def load_points(path):
    path = Path(path)
    try:
        points = json.loads(path.read_text())
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the operating points: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise VerifyError(f"{path}: garbled operating points: {error}") from error
    if not isinstance(points, dict) or not all(isinstance(value, dict) for value in points.values()):
        raise VerifyError(f"{path}: garbled operating points: not a table of corners")
    return points


def check(points, predictions, settings, poly=False):
    """Every item of the check, passed or not; poly puts the series form's
    poly into Rz."""
    items = []
    for corner in settings.corners:
        if corner not in points:
            raise VerifyError(f"no simulated operating point at {corner}")
        op = points[corner]
        gap = abs(simulated_value(op, "node_vb", corner) - simulated_value(op, "node_va", corner))
        items.append(Item(corner, "|VB - VA|", gap * 1e3, f"at most {settings.vb_va_mv:g} mV",
                          settings.vb_va_mv - gap * 1e3))
        margin = simulated_value(op, "m9_vds", corner) - simulated_value(op, "m9_vdsat", corner)
        items.append(Item(corner, "VDS9 - VDSAT9", margin * 1e3,
                          f"at least {settings.margin9_mv:g} mV", margin * 1e3 - settings.margin9_mv))
    for corner in settings.locked:
        if corner not in points:
            raise VerifyError(f"no simulated operating point at {corner}")
        value = simulated_rz_gm6(points[corner], corner, poly)
        target = predicted(predictions, corner, "rz_gm6")
        items.append(Item(corner, "Rz gm6", value,
                          f"{target:.3g} within {settings.rz_tolerance:.0%}",
                          settings.rz_tolerance - abs(value / target - 1)))
    return items


def worst(items, figure):
    """The item of one figure nearest its bound, or furthest past it."""
    chosen = [item for item in items if item.figure == figure]
    if not chosen:
        raise VerifyError(f"no item of {figure}")
    return min(chosen, key=lambda item: item.distance)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def run(options):
    try:
        settings = load_settings(options.design)
        items = check(load_points(options.points), load_predictions(options.predicted), settings,
                      has_poly(options.netlist))
        worst_items = [(worst(items, figure), figure, unit) for figure, unit in
                       (("|VB - VA|", " mV"), ("VDS9 - VDSAT9", " mV"), ("Rz gm6", ""))]
    except VerifyError as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 2
    for item, figure, unit in worst_items:
        print(f"tracking: worst {figure} {item.value:.3g}{unit} at {item.corner} ({item.bound})")
    failed = [item for item in items if not item.passed]
    for item in failed:
        unit = "" if item.figure == "Rz gm6" else " mV"
        print(f"tracking: FAIL {item.figure} at {item.corner}: {item.value:.3g}{unit}, {item.bound}")
    print(f"tracking: {len(items) - len(failed)} of {len(items)} items hold")
    return 1 if failed else 0


def _arguments(parser):
    parser.add_argument("design", nargs="?", default=DESIGN, help="design file")
    parser.add_argument("--points", default=POINTS, help="simulated operating points (JSON)")
    parser.add_argument("--predicted", default=PREDICTED, help="the engine's predictions")
    parser.add_argument("--netlist", default=NETLIST,
                        help="amplifier schematic, for the form of its nulling branch")


def add_command(subparsers):
    command = subparsers.add_parser("tracking", help="nulling bias check on the simulated schematic")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.tracking")
    _arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
