# ----------------------------------------------------------------------
# __main__.py    write and run the Magic scripts of the layout cells
# ----------------------------------------------------------------------
import argparse
import os
import shutil
import sys
from pathlib import Path

from ..design import SIZES, DesignError, load_design
from .cells import CELLS
from .magic import run_magic
from .top import CELL as TOP, miller_opamp

LAYOUTS = {**CELLS, TOP: miller_opamp}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m launchsize.layout")
    parser.add_argument("--sizes", default=SIZES, help="sizing record (JSON)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--script-only", action="store_true",
                        help="write the Tcl scripts and stop")
    parser.add_argument("cells", nargs="*", default=sorted(LAYOUTS))
    options = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root and not options.script_only:
        print("layout: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        record = load_design(options.sizes)
    except DesignError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2

    layout_dir = Path(options.build) / "layout"
    gds_dir = Path(options.build) / "gds"
    layout_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)

    for cell in options.cells:
        if cell not in LAYOUTS:
            print(f"layout: no cell {cell}", file=sys.stderr)
            return 2
        try:
            script = LAYOUTS[cell](record).script
        except ValueError as error:
            print(f"layout: {options.sizes}: {error}", file=sys.stderr)
            return 2
        tcl = layout_dir / f"{cell}.tcl"
        tcl.write_text(script.text())
        if options.script_only:
            continue
        # Magic would load and paint over a .mag left by an earlier run
        gds = layout_dir / f"{cell}.gds"
        for stale in [gds, *layout_dir.glob("*.mag")]:
            stale.unlink(missing_ok=True)
        run_magic(pdk_root, tcl, layout_dir, layout_dir / f"{cell}.log")
        if not gds.is_file():
            print(f"layout: Magic wrote no {gds}", file=sys.stderr)
            return 1
        shutil.move(gds, gds_dir / f"{cell}.gds")
        print(f"layout: {gds_dir / cell}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
