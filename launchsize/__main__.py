# ----------------------------------------------------------------------
# __main__.py    launchsize command line
# ----------------------------------------------------------------------
import argparse
import sys

from . import squarelaw


def run_squarelaw(options):
    try:
        record = squarelaw.size(squarelaw.load_inputs(options.file))
    except squarelaw.SquareLawError as error:
        print(f"squarelaw: {error}", file=sys.stderr)
        return 2
    print(squarelaw.table(record))
    print(f"squarelaw: wrote {squarelaw.write(record, options.out)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchsize")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("squarelaw", help="square-law procedure of the nulling-resistor paper")
    command.add_argument("file", help="a table of targets (TOML) or a design file")
    command.add_argument("--out", default="build/squarelaw", help="folder of the JSON record")
    command.set_defaults(run=run_squarelaw)

    options = parser.parse_args(argv)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
