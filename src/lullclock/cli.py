"""Command line"""

import argparse
import sys
from pathlib import Path

from .layout.route import RouteError
from .schematic import schematic
from .sizes import load_sizes
from .topology import TopologyError

# Errors that end a command with one line. SizesError, NetlistError, DrawError
# and LefError are ValueErrors, as are bad numbers and text in hand-edited files.
ERRORS = (TopologyError, RouteError, ValueError, OSError)


def write_schematic(args):
    sizes = load_sizes(args.sizes, args.cell)
    text = schematic(args.cell, sizes, args.sizes_name)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"schematic: wrote {out}")


def write_layout(args):
    from .layout import build
    build.main(args)


def write_lef(args):
    from . import lef
    lef.main(args)


def run_size(args):
    from . import size
    code = size.run(args)
    if code:
        sys.exit(code)


def run_check_loop(args):
    from . import check_loop
    code = check_loop.run(args)
    if code:
        sys.exit(code)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lullclock")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("schematic", help="write a cell's schematic from its template and sizes")
    step.add_argument("cell")
    step.add_argument("--sizes", default="sizes/chosen.toml")
    step.add_argument("--sizes-name", default="sizes/chosen.toml", help="sizes file named in the header")
    step.add_argument("-o", "--out", required=True)
    step.set_defaults(run=write_schematic)

    step = commands.add_parser("layout", help="draw a cell's layout from its schematic")
    step.add_argument("cell")
    step.add_argument("--schematic", required=True)
    step.add_argument("-o", "--out", required=True)
    step.add_argument("--report", help="write the generator's placement and routing summary here")
    step.add_argument("--generators", default="tech/generators.toml", help="the generator of each cell")
    step.add_argument("--lclayout-venv", default=".lclayout-venv")
    step.add_argument("--lclayout-work", default="build/lclayout", help="lclayout's run folders")
    step.set_defaults(run=write_layout)

    step = commands.add_parser("lef", help="write a LEF abstract from a layout")
    step.add_argument("gds", nargs="+")
    step.add_argument("-o", "--out-dir", required=True)
    step.set_defaults(run=write_lef)

    step = commands.add_parser("size", help="choose a cell's widths for the least energy per clock after layout")
    from .size import add_arguments
    add_arguments(step)
    step.set_defaults(run=run_size)

    step = commands.add_parser("check-loop", help="run the sizing loop briefly and measure its choice afresh")
    from .check_loop import add_arguments
    add_arguments(step)
    step.set_defaults(run=run_check_loop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ERRORS as error:
        # report on one line
        message = " ".join(str(error).split())
        print(f"lullclock {args.command}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
