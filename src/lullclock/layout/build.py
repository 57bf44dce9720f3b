"""Layout generator entry point"""

import bisect
import datetime
import os
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import gdstk

from .. import row, weights as net_weights
from . import floor, frame as frames, place, route
from .draw import draw
from .netlist import read_circuit

# Seeds, two for the CI's two cores; in a trial of seeds 1 to 8 on the flip-flop
# none routed narrower than seed 7's 21 sites
PLACEMENT_SEEDS = (2, 7)
PLACEMENT_STEPS = (6000, 6000)

# Routing room: each widening adds this much before the column where most elements
# clash; once the cell routes, each widening is taken back in turn where it can be
WIDENINGS = 8
WIDEN_STEP = 215

# Stamp every GDS with one fixed date, so that a rebuilt GDS is byte-identical
# and the committed LEF and the rebuilt-view check stay stable
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


def cell_weights(circuit):
    """Read the measured net weights of a cell, or none where the table has no row for it"""
    table = net_weights.read_table()
    if circuit.name not in table:
        return {}
    return {net: net_weights.weight(table, circuit.name, net) for net in table[circuit.name]}


def route_once(slots, series, weights, ports, seed, extra):
    """Route a placement with the given room added; return the frame and its router, routes or error"""
    frame = frames.make_frame(slots, series, extra)
    router = route.Router(frame, weights, ports, seed=seed)
    try:
        return frame, router, router.run()
    except route.RouteError as error:
        return frame, router, error


def route_placement(slots, series, weights, ports, report, seed):
    """Route a placement, widening it where elements still clash, then take back the room it can spare"""
    extra = {}
    for _ in range(WIDENINGS + 1):
        frame, router, result = route_once(slots, series, weights, ports, seed, extra)
        if not isinstance(result, route.RouteError):
            report.append(f"  routed in {result.passes} passes at {frame.width // row.SITE} sites")
            break
        counts = Counter(max(1, bisect.bisect_left(frame.xs, x)) for x in router.clashing)
        if not counts:
            raise result
        where = max(sorted(counts), key=lambda index: counts[index])

        # Widen the far side of a column whose near side is already wider
        if extra.get(where, 0) > extra.get(where + 1, 0) and where < len(slots):
            where += 1
        extra[where] = extra.get(where, 0) + WIDEN_STEP
        report.append(f"  {frame.width // row.SITE} sites: {result}; {WIDEN_STEP} nm added before column {where}")
    else:
        return None

    # Take back each widening in turn where the placement still routes without it
    best = (frame, router.grid, result)
    for where in sorted(extra):
        trial = dict(extra)
        trial[where] -= WIDEN_STEP
        frame, router, result = route_once(slots, series, weights, ports, seed, trial)
        if isinstance(result, route.RouteError):
            report.append(f"  {WIDEN_STEP} nm before column {where} kept")
            continue
        extra = trial
        best = (frame, router.grid, result)
        report.append(f"  {WIDEN_STEP} nm before column {where} taken back: routed in {result.passes} passes "
                      f"at {frame.width // row.SITE} sites")
    return best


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
        report.append(f"seed {seed}: no routing within {WIDENINGS} widenings")
        return None, report
    return result, report


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def generate(circuit, seeds=PLACEMENT_SEEDS, steps=PLACEMENT_STEPS, say=print):
    """Place and route with every seed, in parallel, and keep the narrowest cell, the lowest seed on a tie"""
    results = {}
    with ProcessPoolExecutor(max_workers=min(len(seeds), workers())) as pool:
        futures = {}
        for seed in seeds:
            say(f"seed {seed}: placing and routing")
            futures[pool.submit(attempt, circuit, seed, steps)] = seed
        for future in as_completed(futures):
            seed = futures[future]
            results[seed] = future.result()
            for line in results[seed][1]:
                say(line)
    report = [line for seed in seeds for line in results[seed][1]]
    routed = [(results[seed][0][0].width, seed) for seed in seeds if results[seed][0]]
    if not routed:
        raise route.RouteError(f"{circuit.name}: no seed routes within {WIDENINGS} widenings")
    width, chosen = min(routed)
    report.append(f"chosen: seed {chosen}, {width // row.SITE} sites")
    return (*results[chosen][0], report)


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
    report = build_cell(args.schematic, args.out, say=lambda line: print(f"layout: {args.cell}: {line}", flush=True))

    # Print the report from the choice on; the seeds' lines were printed as they came
    chosen = next(index for index, line in enumerate(report) if line.startswith("chosen:"))
    for line in report[chosen:]:
        print(f"layout: {args.cell}: {line}")
    print(f"layout: {args.cell}: wrote {args.out}")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(
            f"# {args.cell} layout, drawn by the lullclock gdstk generator\n" + "\n".join(report) + "\n")
