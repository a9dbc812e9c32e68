# ----------------------------------------------------------------------
# __main__.py    launchsize command line
# ----------------------------------------------------------------------
import argparse
import sys

from . import benches, resistors, schematic, sizing, squarelaw, tables, tracking, verify


def run_squarelaw(options):
    try:
        record = squarelaw.size(squarelaw.load_inputs(options.file))
    except squarelaw.SquareLawError as error:
        print(f"squarelaw: {error}", file=sys.stderr)
        return 2
    print(squarelaw.table(record))
    print(f"squarelaw: wrote {squarelaw.write(record, options.out)}")
    return 0


def run_tables(options):
    try:
        kit, corners = tables.table_corners(options.file)
        if options.corner:
            known = {corner.name: corner for corner in corners}
            missing = [name for name in options.corner if name not in known]
            if missing:
                raise tables.TableError(f"no corner named {', '.join(missing)}")
            corners = [known[name] for name in options.corner]
        jobs = options.jobs or tables.workers()
        print(f"tables: {len(corners)} corners, {len(options.device or tables.DEVICES)} devices, "
              f"{jobs} ngspice runs at once")
        total, times = tables.build(kit, corners, options.out, options.device, jobs)
        # The poly resistor at every process and R file of the design's points
        if not options.device and not options.corner:
            inputs = sizing.load_inputs(options.file)
            pairs = {(point.process, point.passives)
                     for point in inputs.corners + inputs.crossings + inputs.table_points}
            written = resistors.build(kit, pairs, options.out, jobs)
            print(f"tables: {resistors.NAME} at {len(pairs)} processes and R files in {written}")
    except (tables.TableError, sizing.SizingError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    times = sorted(times)
    print(f"tables: {len(times)} sweeps in {total:.1f} s; one sweep took "
          f"{times[0]:.1f} to {times[-1]:.1f} s, median {times[len(times) // 2]:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchsize")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("squarelaw", help="square-law procedure of the nulling-resistor paper")
    command.add_argument("file", help="a table of targets (TOML) or a design file")
    command.add_argument("--out", default="build/squarelaw", help="folder of the JSON record")
    command.set_defaults(run=run_squarelaw)

    command = commands.add_parser("tables", help="gm/ID tables swept from the kit by ngspice")
    command.add_argument("file", help="a design file, whose limits file gives the corners")
    command.add_argument("--out", default="build/tables", help="folder of the tables")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: the usable cores)")
    command.add_argument("--device", action="append", choices=sorted(tables.DEVICES),
                         help="sweep only this device (may be repeated)")
    command.add_argument("--corner", action="append", help="sweep only this corner (may be repeated)")
    command.set_defaults(run=run_tables)

    sizing.add_command(commands)
    schematic.add_command(commands)
    benches.add_command(commands)
    verify.add_command(commands)
    tracking.add_command(commands)

    options = parser.parse_args(argv)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
