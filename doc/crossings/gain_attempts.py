# ----------------------------------------------------------------------
# gain_attempts.py    engine variants for the fast-hot gain crossing
# ----------------------------------------------------------------------
# python3 doc/crossings/gain_attempts.py OUT [ATTEMPT ...] writes
# OUT/ATTEMPT/miller_opamp.json and OUT/ATTEMPT/miller_opamp.spice for each
# attempt below (the first three when none is named); run.sh then runs the
# loop on each netlist. Attempts 1 to 3 hold VCM at 0.85 V, as they were
# made before the engine searched it. Attempt 4 (hot_gain_vcm) is the
# engine as it stands, which searches VCM, run from each start VCM given
# after --starts (default: the design file's vcm_v); hot_gain_vcm_long_m6
# is the same with the lengths of M6 of attempt 2.
import dataclasses
import json
import sys
from pathlib import Path

from launchsize import schematic, sizing

DESIGN = "designs/opamp.toml"
TABLES = "build/tables"
HOT    = "ff_hot_114_low"
BEFORE = 0.85           # VCM of attempts 1 to 3


def hot_gain_targets(inputs, hot_bound=None):
    """The engine's targets, with the gain held at the fast-hot point as well,
    at the locked corners' bound or at hot_bound there."""
    found = []
    for target in sizing.targets(inputs):
        if target.figure == "gain_db":
            points = tuple(point for point in target.points if point != HOT)
            if hot_bound is None:
                points += (HOT,)
            else:
                found.append(dataclasses.replace(target, bound=hot_bound, points=(HOT,)))
            target = dataclasses.replace(target, points=points)
        found.append(target)
    return tuple(found)


def attempt(out, name, lengths=None, hot_bound=None, hold_vcm=False, start_vcm=None):
    inputs = sizing.load_inputs(DESIGN)
    if start_vcm is not None:
        inputs = dataclasses.replace(inputs, vcm=start_vcm)
    tables = sizing.load_corner_tables(TABLES, inputs)
    saved = dict(sizing.LENGTHS), dict(sizing.BOUNDS)
    if lengths:
        sizing.LENGTHS.update(lengths)
    if hold_vcm:
        sizing.BOUNDS["vcm_mv"] = (round(inputs.vcm * 1e3),) * 2
    try:
        engine = sizing.Engine(inputs, tables, log=print, jobs=sizing.workers())
        engine.targets = hot_gain_targets(inputs, hot_bound)
        engine.form_targets = engine.targets + sizing.crossing_targets(
            inputs, [point.name for point in inputs.crossings])
        choice = engine.run()
    finally:
        for table, values in zip((sizing.LENGTHS, sizing.BOUNDS), saved):
            table.clear()
            table.update(values)
    folder = Path(out) / name
    predictions = {point: sizing.predict(sizing.sizes_of(choice), tables[point],
                                         engine.points[point], inputs)
                   for point in engine.points}
    sizing.write(folder, choice, inputs, predictions, [], engine.score(choice))
    record = folder / "miller_opamp.json"
    schematic.write(schematic.load_sizes(record), record, folder / "miller_opamp.spice")
    print(f"{name}: score {engine.score(choice):.4f} {json.dumps(record_choice(record))}")


def record_choice(record):
    return json.loads(Path(record).read_text())["choice"]


if __name__ == "__main__":
    out = sys.argv[1]
    names = sys.argv[2:]
    starts = []
    if "--starts" in names:
        starts = [float(value) for value in names[names.index("--starts") + 1:]]
        names = names[:names.index("--starts")]
    attempts = names or ["hot_gain", "hot_gain_long_m6", "hot_gain_at_limit"]
    if "hot_gain" in attempts:
        attempt(out, "hot_gain", hold_vcm=True, start_vcm=BEFORE)
    if "hot_gain_long_m6" in attempts:
        attempt(out, "hot_gain_long_m6", {"l6": (1.5, 2.0)}, hold_vcm=True, start_vcm=BEFORE)
    if "hot_gain_at_limit" in attempts:
        attempt(out, "hot_gain_at_limit", {"l6": (1.5, 2.0)}, hot_bound=60.0, hold_vcm=True,
                start_vcm=BEFORE)
    for name, lengths in (("hot_gain_vcm", None), ("hot_gain_vcm_long_m6", {"l6": (1.5, 2.0)})):
        if name in attempts:
            for start in starts or [None]:
                suffix = "" if start is None else f"_{round(start * 1e3)}"
                attempt(out, f"{name}{suffix}", lengths, start_vcm=start)
