"""Datasheet table of the flip-flop beside the kit's dfxtp_1"""

import argparse
import sys
from bisect import bisect_left

from . import liberty
from .characterise import KIT_CELL, kit_library, read_corners
from .deck import pdk_root

# Clock-to-Q is read at this CLK slew and Q load, in ns and pF
SLEW = 0.05
LOAD = 0.009


def between(index, value):
    """The two index points around VALUE and VALUE's share of the way between them"""
    upper = min(max(bisect_left(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def interpolated(group, slew=SLEW, load=LOAD):
    """A delay table at SLEW and LOAD, linear between grid points"""
    (slews, loads), rows = liberty.table(group)
    i0, i1, a = between(slews, slew)
    j0, j1, b = between(loads, load)
    top = rows[i0][j0] + (rows[i0][j1] - rows[i0][j0]) * b
    bottom = rows[i1][j0] + (rows[i1][j1] - rows[i1][j0]) * b
    return top + (bottom - top) * a


def first(group):
    """The entry at the smallest slews"""
    indices, rows = liberty.table(group)
    return rows[0][0] if len(indices) == 2 else rows[0]


def figures(cell):
    """Datasheet figures of one flip-flop, in ps, fF and pW"""
    q = cell.one("pin", "Q").one("timing")
    data, clock = cell.one("pin", "D"), cell.one("pin", "CLK")
    setup, hold, pulse = data.timing("setup_rising"), data.timing("hold_rising"), clock.timing("min_pulse_width")
    return {
        "clock-to-Q, Q rising": interpolated(q.one("cell_rise")) * 1e3,
        "clock-to-Q, Q falling": interpolated(q.one("cell_fall")) * 1e3,
        "setup, D rising": first(setup.one("rise_constraint")) * 1e3,
        "setup, D falling": first(setup.one("fall_constraint")) * 1e3,
        "hold, D rising": first(hold.one("rise_constraint")) * 1e3,
        "hold, D falling": first(hold.one("fall_constraint")) * 1e3,
        "minimum CLK high": first(pulse.one("rise_constraint")) * 1e3,
        "minimum CLK low": first(pulse.one("fall_constraint")) * 1e3,
        "CLK capacitance": clock.number("capacitance") * 1e3,
        "D capacitance": data.number("capacitance") * 1e3,
        "mean leakage": cell.number("cell_leakage_power") * 1e3,
    }


UNITS = {"capacitance": "fF", "leakage": "pW"}


def table(cell, libraries, corners):
    rows = []
    for corner in corners:
        ours = figures(liberty.read(libraries[corner.name]).one("cell", cell))
        kit = figures(liberty.read(kit_library(pdk_root(), corner)).one("cell", KIT_CELL))
        rows += [(corner.name, name, ours[name], kit[name]) for name in ours]
    unit = lambda name: next((u for key, u in UNITS.items() if key in name), "ps")
    lines = [f"| corner | figure | {cell} | {KIT_CELL} | unit |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {corner} | {name} | {a:.1f} | {b:.1f} | {unit(name)} |" for corner, name, a, b in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.datasheet", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--limits", default="signoff/lullclock.limits.toml")
    parser.add_argument("--lib", default="lib", help="folder of the library's Liberty files")
    args = parser.parse_args(argv)
    try:
        corners = list(read_corners(args.limits).values())
        libraries = {corner.name: f"{args.lib}/lullclock__{corner.label}.lib" for corner in corners}
        print(f"Clock-to-Q at a CLK slew of {SLEW:g} ns and {LOAD * 1e3:g} fF on Q; setup, hold and widths at "
              f"the tables' smallest slews")
        print(table(args.cell, libraries, corners))
    except (liberty.LibertyError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
