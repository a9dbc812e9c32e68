# ----------------------------------------------------------------------
# benches.py    testbenches of the amplifier from Jinja2 templates
# ----------------------------------------------------------------------
import argparse
import math
import sys
import tomllib
from pathlib import Path

import jinja2

from . import sizing

CELL      = "miller_opamp"
TEMPLATES = Path(__file__).resolve().parent / "templates" / "benches"
BENCHES   = ("loop", "noise", "supply", "offset", "cmrr", "psrr", "slew")
DESIGN    = "designs/opamp.toml"
RECORD    = "build/design/miller_opamp.json"
OUT       = "build/benches"

# AC points a decade of the loop bench, and the input step of the slew bench
POINTS    = 100
STEP_V    = 0.3


class BenchError(ValueError):
    pass


def _positive(value):
    return (not isinstance(value, bool) and isinstance(value, (int, float))
            and math.isfinite(value) and value > 0)


def load_inputs(path, record=RECORD):
    """CL and IBIAS of the design file, and the VCM that the engine chose,
    from its sizing record, as the benches print them."""
    path = Path(path)
    try:
        section = tomllib.loads(path.read_text()).get("inputs", {})
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    values = {}
    for key in ("cl_pf", "ibias_ua"):
        value = section.get(key)
        if not _positive(value):
            raise BenchError(f"{path}: [inputs] {key} is missing or not a positive number")
        values[key] = float(value)
    try:
        values["vcm_v"] = sizing.record_vcm(record)
    except sizing.SizingError as error:
        raise BenchError(str(error)) from error
    values["record"] = str(record)
    return values


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, autoescape=False,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def double_injection(points=POINTS):
    """Control lines of the loop bench's probe, for the other decks that
    measure the follower's loop gain the same way."""
    return str(environment().get_template("common.j2").module.double_injection(points)) + "\n"


def render(name, inputs, source):
    return environment().get_template(f"{name}.sp.j2").render(
        name=name, cell=CELL, source=str(source), record=inputs["record"],
        vcm=f"{inputs['vcm_v']:g}", vcm_v=inputs["vcm_v"], iref=f"{inputs['ibias_ua']:g}u",
        cload=f"{inputs['cl_pf']:g}p", points=POINTS, step=STEP_V)


def write(design, out, names=BENCHES, record=RECORD):
    inputs = load_inputs(design, record)
    out = Path(out)
    written = []
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            path = out / f"{name}.sp"
            path.write_text(render(name, inputs, design))
            written.append(path)
    except OSError as error:
        raise BenchError(f"{out}: cannot write the benches: {error.strerror}") from error
    except jinja2.TemplateError as error:
        raise BenchError(f"template of bench {name}: {error}") from error
    return written


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def _arguments(parser):
    parser.add_argument("design", nargs="?", default=DESIGN, help="design file (CL, IBIAS)")
    parser.add_argument("--record", default=RECORD, help="sizing record (the chosen VCM)")
    parser.add_argument("--out", default=OUT, help="folder of the benches")


def run(options):
    try:
        paths = write(options.design, options.out, record=options.record)
    except BenchError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"benches: {path}")
    return 0


def add_command(subparsers):
    command = subparsers.add_parser("benches", help="testbenches of the amplifier")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.benches")
    _arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
