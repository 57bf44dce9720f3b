"""Layout generator entry point"""

from pathlib import Path

import datetime

import gdstk

from . import place, route
from .draw import draw
from .netlist import read_circuit

PLACEMENT_SEED = 1
_EPOCH = datetime.datetime(2000, 1, 1)
WIDENINGS = 12


def generate(circuit, seed=PLACEMENT_SEED):
    """Place and route a circuit, widening it where routing fails"""
    slots = place.place(circuit, seed=seed)
    report = [f"placement: {len(slots)} slots, seed {seed}"]
    for widening in range(WIDENINGS + 1):
        router = route.Router(slots)
        try:
            routes, iterations = router.run()
        except route.RouteError as error:
            nodes, _ = router.overused()
            counts = {}
            for _, column, _ in nodes:
                counts[column // 2] = counts.get(column // 2, 0) + 1
            where = max(sorted(counts), key=lambda index: counts[index]) if counts else len(slots) // 2
            report.append(f"routing failed ({error}); empty slot inserted at {where}")
            slots = slots[:where] + [place.Slot()] + slots[where:]
            continue
        report.append(f"routing: {len(routes)} nets in {iterations} iterations, {len(slots)} slots")
        return slots, routes, router.pins, report
    raise route.RouteError(f"{circuit.name}: no routing after {WIDENINGS} widenings")


def build_cell(schematic_path, out_path):
    circuit = read_circuit(schematic_path)
    slots, routes, pins, report = generate(circuit)
    cell, width = draw(circuit.name, slots, routes, pins, circuit.ports)
    library = gdstk.Library(name="lullclock", unit=1e-6, precision=1e-9)
    library.add(cell)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out_path, timestamp=_EPOCH)
    report.append(f"width: {width / 1000:.2f} um, area {width * 2.72 / 1000:.2f} um2")
    report += place.describe(slots)
    return report


def main(args):
    report = build_cell(args.schematic, args.out)
    print(f"layout: {args.cell}: wrote {args.out} ({report[-len(report)]})")
    for line in report:
        print(f"  {line}")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(
            f"# {args.cell} layout, drawn by the lullclock gdstk generator\n" + "\n".join(report) + "\n")
