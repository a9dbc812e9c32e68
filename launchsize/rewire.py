# ----------------------------------------------------------------------
# rewire.py    sizing record against its own layout's wiring
# ----------------------------------------------------------------------
"""The design is sized with the wiring summary named in the design file,
which was extracted from an earlier layout. Its own layout carries slightly
other wiring, so the recorded design is predicted again with the summary of
its own layout, and each loop figure may move only within the bounds below.
A fixed point is not sought, because the joint search moves between
neighbouring designs for changes of a few fF."""
import argparse
import csv
import dataclasses
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import sizing
from .verify import VerifyError, load_predictions, predicted

DESIGN    = "designs/opamp.toml"
SUMMARY   = "build/extracted/wiring.toml"
RECORD    = "build/design/miller_opamp.json"
PREDICTED = "build/design/predicted.csv"
TABLES    = "build/tables"
OUT       = "build/design/rewired.csv"

# Largest move of each loop figure, as a difference or a ratio
BOUNDS = {
    "gain_db": ("dB", 0.2),
    "ugf_mhz": ("%", 2.0),
    "pm_deg":  ("deg", 0.5),
}


class RewireError(ValueError):
    pass


@dataclass(frozen=True)
class Shift:
    point: str
    figure: str
    recorded: float
    rewired: float

    @property
    def move(self):
        """Difference in dB or deg, or change in percent for the UGF."""
        if BOUNDS[self.figure][0] == "%":
            return 100 * (self.rewired / self.recorded - 1)
        return self.rewired - self.recorded

    @property
    def holds(self):
        return abs(self.move) <= BOUNDS[self.figure][1]


def shifts(recorded, rewired):
    """Shift of every loop figure at every point of the record. Both maps give
    {point: {figure: value}}; a point or figure missing from the second is
    refused."""
    found = []
    for point, figures in recorded.items():
        if point not in rewired:
            raise RewireError(f"no rewired prediction at {point}")
        for figure in BOUNDS:
            value = rewired[point].get(figure)
            if value is None or not math.isfinite(value):
                raise RewireError(f"no rewired {figure} at {point}")
            found.append(Shift(point, figure, figures[figure], value))
    return found


def largest(found, figure):
    """The shift of one figure that moves furthest, either way."""
    candidates = [shift for shift in found if shift.figure == figure]
    if not candidates:
        raise RewireError(f"no shift of {figure}")
    return max(candidates, key=lambda shift: abs(shift.move))


# ----------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------
def recorded_figures(path, points):
    try:
        predictions = load_predictions(path)
        return {point: {figure: predicted(predictions, point, figure, path) for figure in BOUNDS}
                for point in points}
    except VerifyError as error:
        raise RewireError(str(error)) from error


def rewired_figures(design, summary, record, tables_folder):
    """Figures of the recorded choice at every point, with the wiring of summary."""
    try:
        choice = sizing.Choice(**json.loads(Path(record).read_text())["choice"])
        sizes = sizing.sizes_of(choice)
    except (OSError, UnicodeDecodeError) as error:
        raise RewireError(f"{record}: cannot read the sizing record: {error}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RewireError(f"{record}: garbled sizing record: {error}") from error
    try:
        inputs = sizing.load_inputs(design)
        inputs = dataclasses.replace(inputs, wiring=sizing.load_wiring(summary),
                                     terminals=sizing.load_terminals(summary))
        tables = sizing.load_corner_tables(tables_folder, inputs)
    except sizing.SizingError as error:
        raise RewireError(str(error)) from error
    figures = {}
    for point in inputs.corners + inputs.crossings:
        prediction = sizing.predict(sizes, tables[point.name], point, inputs)
        if prediction.error:
            raise RewireError(f"no rewired prediction at {point.name}: {prediction.error}")
        figures[point.name] = prediction.figures
    return figures


def write(path, found):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("point", "figure", "recorded", "rewired", "move", "unit", "verdict"))
        for shift in found:
            unit, _ = BOUNDS[shift.figure]
            writer.writerow((shift.point, shift.figure, f"{shift.recorded:.4f}",
                             f"{shift.rewired:.4f}", f"{shift.move:+.4f}", unit,
                             "pass" if shift.holds else "fail"))


def report(found):
    lines = []
    for figure, (unit, bound) in BOUNDS.items():
        shift = largest(found, figure)
        lines.append(f"rewire: {figure:<8} largest move {shift.move:+.3f} {unit} at {shift.point} "
                     f"({shift.recorded:.3f} to {shift.rewired:.3f}), bound {bound:g} {unit}")
    misses = [shift for shift in found if not shift.holds]
    for shift in misses:
        unit, bound = BOUNDS[shift.figure]
        lines.append(f"rewire: FAIL {shift.figure} at {shift.point} moves {shift.move:+.3f} {unit}, "
                     f"beyond {bound:g} {unit}")
    verdict = "FAIL" if misses else "PASS"
    lines.append(f"rewire: {verdict}, {len(found) - len(misses)} of {len(found)} figures within "
                 "their bounds")
    return lines, not misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m launchsize.rewire",
                                     description="the sizing record predicted with its own "
                                                 "layout's wiring")
    parser.add_argument("design", nargs="?", default=DESIGN)
    parser.add_argument("--summary", default=SUMMARY, help="wiring summary of the layout")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--predicted", default=PREDICTED)
    parser.add_argument("--tables", default=TABLES)
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args(argv)

    try:
        # The record's own predictions are read first, so that a garbled file
        # stops before the tables load
        recorded_figures(options.predicted, ())
        rewired = rewired_figures(options.design, options.summary, options.record, options.tables)
        found = shifts(recorded_figures(options.predicted, list(rewired)), rewired)
        write(options.out, found)
    except (RewireError, OSError) as error:
        print(f"rewire: {error}", file=sys.stderr)
        return 2
    lines, passed = report(found)
    print("\n".join(lines))
    print(f"rewire: wrote {options.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
