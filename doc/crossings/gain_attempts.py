# ----------------------------------------------------------------------
# gain_attempts.py    engine variants for the fast-hot gain crossing
# ----------------------------------------------------------------------
# python3 doc/crossings/gain_attempts.py OUT writes OUT/ATTEMPT/miller_opamp.json
# and OUT/ATTEMPT/miller_opamp.spice for each attempt below; run.sh then runs
# the loop on each netlist.
import json
import sys
from pathlib import Path

from launchsize import schematic, sizing

DESIGN = "designs/opamp.toml"
TABLES = "build/tables"
HOT    = "ff_hot_114_low"


def hot_gain_targets(inputs, hot_bound=None):
    """The engine's targets, with the gain held at the fast-hot point as well,
    at the locked corners' bound or at hot_bound there."""
    found = []
    for target in sizing.targets(inputs):
        if target.figure == "gain_db":
            if hot_bound is None:
                target = sizing.Target(target.figure, target.bound, target.side,
                                       target.points + (HOT,), target.reason)
            else:
                found.append(sizing.Target(target.figure, hot_bound, target.side, (HOT,),
                                           target.reason))
        found.append(target)
    return tuple(found)


def attempt(out, name, lengths=None, hot_bound=None):
    inputs = sizing.load_inputs(DESIGN)
    tables = sizing.load_corner_tables(TABLES, inputs)
    saved = dict(sizing.LENGTHS)
    if lengths:
        sizing.LENGTHS.update(lengths)
    try:
        engine = sizing.Engine(inputs, tables, log=print, jobs=sizing.workers())
        engine.targets = hot_gain_targets(inputs, hot_bound)
        engine.form_targets = engine.targets + sizing.crossing_targets(
            inputs, [point.name for point in inputs.crossings])
        choice = engine.run()
    finally:
        sizing.LENGTHS.clear()
        sizing.LENGTHS.update(saved)
    folder = Path(out) / name
    predictions = {point: sizing.predict(sizing.sizes_of(choice), tables[point],
                                         engine.points[point], inputs)
                   for point in engine.points}
    sizing.write(folder, choice, inputs, predictions, [], engine.score(choice))
    record = folder / "miller_opamp.json"
    schematic.write(schematic.load_sizes(record), record, folder / "miller_opamp.spice")
    print(f"{name}: {json.dumps(record_choice(record))}")


def record_choice(record):
    return json.loads(Path(record).read_text())["choice"]


if __name__ == "__main__":
    out = sys.argv[1]
    attempts = sys.argv[2:] or ["hot_gain", "hot_gain_long_m6", "hot_gain_at_limit"]
    if "hot_gain" in attempts:
        attempt(out, "hot_gain")
    if "hot_gain_long_m6" in attempts:
        attempt(out, "hot_gain_long_m6", {"l6": (1.5, 2.0)})
    if "hot_gain_at_limit" in attempts:
        attempt(out, "hot_gain_at_limit", {"l6": (1.5, 2.0)}, hot_bound=60.0)
