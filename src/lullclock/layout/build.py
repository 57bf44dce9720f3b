"""Layout generator entry point"""

import re
from pathlib import Path

import gdstk

from .. import row, weights as net_weights
from . import floor, frame as frames, place, route
from .draw import GDS_TIMESTAMP, draw
from .netlist import read_circuit

# Placement seeds, tried in turn until one routes. Keep 2 and 7 first, so that every
# cell they route keeps the layout that its committed views were drawn from
PLACEMENT_SEEDS = (2, 7, 1, 3, 4, 5)
PLACEMENT_STEPS = (6000, 6000)

# Routing room: the first routing has this much room before every column, and
# as much again each time it fails, up to ROOMS times; once the cell routes,
# room is taken back two columns at a time, and a column at a time where two fail
ROOMS = 2
ROOM_STEP = 215
TAKE_BACK_TOGETHER = 2

# Passes without fewer clashes before a frame with room everywhere, and one with
# room taken back, is given up
ROOMY_PATIENCE = 100
TAKE_BACK_PATIENCE = 150

# The report's width line, which the layout benchmark and the sizing loop read
WIDTH_LINE = re.compile(r"^width: (\d+) sites", re.MULTILINE)


def cell_weights(circuit):
    """Read the measured net weights of a cell, or none where the table has no row for it"""
    table = net_weights.read_table()
    if circuit.name not in table:
        return {}
    return {net: net_weights.weight(table, circuit.name, net) for net in table[circuit.name]}


def route_once(slots, series, weights, ports, seed, extra, negotiation=None, patience=None):
    """Route a placement with the given room added, taking up a negotiation where one is given

    Return the frame and its router, and the routes or the error.
    """
    frame = frames.make_frame(slots, series, extra)
    router = route.Router(frame, weights, ports, seed=seed)
    if negotiation is not None:
        router.resume(negotiation)
    try:
        return frame, router, router.run(patience=patience)
    except route.RouteError as error:
        return frame, router, error


def route_placement(slots, series, weights, ports, report, seed):
    """Route a placement with room before every column, then take back the room it can spare

    Every frame after the first takes up the negotiation of the frame before it,
    so the routing converges once and a frame with room taken back only mends
    the routes near that room.
    """
    # Route with room before every column, adding more while it fails
    extra, negotiation = {}, None
    for _ in range(ROOMS):
        extra = {index: extra.get(index, 0) + ROOM_STEP for index in range(len(slots) + 1)}
        frame, router, result = route_once(slots, series, weights, ports, seed, extra, negotiation, ROOMY_PATIENCE)
        if not isinstance(result, route.RouteError):
            report.append(f"  routed after {result.passes} passes at {frame.width // row.SITE} sites, "
                          f"{max(extra.values())} nm before every column")
            break
        report.append(f"  {frame.width // row.SITE} sites: {result}")
        negotiation = router.negotiation()
    else:
        return None

    # Take back room a few columns at a time, and a column at a time where they fail together
    best = (frame, router, result)
    columns = sorted(extra)
    waiting = [columns[k:k + TAKE_BACK_TOGETHER] for k in range(0, len(columns), TAKE_BACK_TOGETHER)]
    while waiting:
        group = [where for where in waiting.pop(0) if extra[where]]
        if not group:
            continue
        trial = dict(extra)
        for where in group:
            trial[where] -= ROOM_STEP
        frame, router, result = route_once(slots, series, weights, ports, seed, trial, best[1].negotiation(),
                                           TAKE_BACK_PATIENCE)
        if isinstance(result, route.RouteError):
            if len(group) > 1:
                waiting[:0] = [[where] for where in group]
            continue
        extra = trial
        best = (frame, router, result)
        waiting.insert(0, group)

    # Shorten the routes of the narrowest frame
    frame, router, result = best
    result = router.polish()
    kept = ", ".join(f"{room} nm before column {where}" for where, room in sorted(extra.items()) if room)
    report.append(f"  taken back to {frame.width // row.SITE} sites after {result.passes} passes; "
                  f"kept {kept or 'no room'}")
    return frame, router.grid, result


def attempt(circuit, seed, steps):
    """Place and route with one seed; return the frame, grid and routes, or None, and the report"""
    series = floor.series_nets(circuit)
    weights = cell_weights(circuit)
    report = []
    slots = place.place(circuit, series, weights, seed=seed, steps=steps)
    _, width = place.gate_positions(slots, series)
    report.append(f"seed {seed}: placed at {width // row.SITE} sites")
    result = route_placement(slots, series, weights, circuit.ports, report, seed)
    if result is None:
        report.append(f"seed {seed}: no routing with {ROOMS * ROOM_STEP} nm before every column")
        return None, report
    return result, report


def generate(circuit, seeds=PLACEMENT_SEEDS, steps=PLACEMENT_STEPS, say=print):
    """Place and route with each seed in turn, and keep the first cell that routes"""
    report = []
    for seed in seeds:
        say(f"seed {seed}: placing and routing")
        result, lines = attempt(circuit, seed, steps)
        for line in lines:
            say(line)
        report += lines
        if result is not None:
            report.append(f"chosen: seed {seed}, {result[0].width // row.SITE} sites")
            return (*result, report)
    raise route.RouteError(f"{circuit.name}: no seed routes with {ROOMS * ROOM_STEP} nm before every column")


def build_cell(schematic_path, out_path, say=print):
    circuit = read_circuit(schematic_path)
    frame, grid, routes, report = generate(circuit, say=say)
    cell = draw(circuit.name, frame, grid, routes, circuit.ports)
    library = gdstk.Library(name="lullclock", unit=1e-6, precision=1e-9)
    library.add(cell)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)

    # Open the file in Python first, since gdstk names no path and prints a line of its own when it can't
    out_path.open("wb").close()
    library.write_gds(out_path, timestamp=GDS_TIMESTAMP)
    width = frame.width
    report.append(f"width: {width // row.SITE} sites, {width / 1000:.2f} um, area {width * row.HEIGHT / 1e6:.2f} um2")
    least = floor.floor(circuit)
    report.append(f"floor: {least.sites} sites ({least.describe()})")
    report += place.describe(frame.slots, frame.xs)
    return report


def main(args):
    from . import generators
    say = lambda line: print(f"layout: {args.cell}: {line}", flush=True)
    generator = generators.generator_of(args.cell, args.generators)
    if generator == "lclayout":
        main_lclayout(args, say)
        return
    report = build_cell(args.schematic, args.out, say=say)

    # Print the report from the choice on; the seeds' lines were printed as they came
    chosen = next(index for index, line in enumerate(report) if line.startswith("chosen:"))
    for line in report[chosen:]:
        print(f"layout: {args.cell}: {line}")
    print(f"layout: {args.cell}: wrote {args.out}")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(
            f"# {args.cell} layout, drawn by the lullclock gdstk generator\n" + "\n".join(report) + "\n")


def main_lclayout(args, say):
    """Draw the cell with lclayout in its own environment, then post-process it"""
    from . import lclayout_run
    work = Path(args.lclayout_work) / args.cell
    report = lclayout_run.build_cell(args.cell, args.schematic, args.out, work, venv=args.lclayout_venv, say=say)
    for line in report:
        say(line)
    say(f"wrote {args.out}")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(
            f"# {args.cell} layout, drawn by lclayout {lclayout_run.VERSION} and post-processed by "
            f"lullclock.layout.post\n" + "\n".join(report) + "\n")
