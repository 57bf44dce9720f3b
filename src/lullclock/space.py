"""Search space of the sizing loop"""

from typing import NamedTuple

from . import row
from .sizes import Size, SizesError
from .topology import template

# Fingers of a device, and the devices that may take more
FINGERS = range(1, 3)
MORE_FINGERS = {
    # P5 writes a 1 into Q against four inv_1 loads, and holds 3 fingers of 0.70 um now
    "lullclock__saff_1": {"P5": range(1, 4)},
}


class Span(NamedTuple):
    fingers: range
    widths: range  # finger widths, nm


def search_space(cell):
    """Return each device's fingers and finger widths, in nm, in the template's order"""
    topology = template(cell)
    more = MORE_FINGERS.get(cell, {})
    space = {}
    for device in topology.devices:
        widths = range(row.FINGER_MIN, row.FINGER_MAX[device.kind] + 1, row.FINGER_STEP)
        space[device.name] = Span(more.get(device.name, FINGERS), widths)
    return space


def draw_sizes(cell, rng):
    """Draw one width set of a cell from its space with a random.Random"""
    sizes = {}
    for name, span in search_space(cell).items():
        fingers = rng.choice(span.fingers)
        width = rng.choice(span.widths) / 1000
        sizes[name] = Size(fingers, width)
    return sizes


def check_sizes(cell, sizes, source="sizes"):
    """Refuse a width set that names other devices or leaves the space"""
    space = search_space(cell)
    if set(sizes) != set(space):
        missing = sorted(set(space) - set(sizes))
        extra = sorted(set(sizes) - set(space))
        raise SizesError(f"{source}: {cell} devices differ from its topology, "
                         f"missing {', '.join(missing) or 'none'} and extra {', '.join(extra) or 'none'}")
    for name, span in space.items():
        size = sizes[name]
        if size.fingers not in span.fingers:
            raise SizesError(f"{source}: {cell}.{name} has {size.fingers} fingers, outside "
                             f"{span.fingers[0]} to {span.fingers[-1]}")
        if size.width_nm not in span.widths or abs(size.width * 1000 - size.width_nm) > 1e-6:
            raise SizesError(f"{source}: {cell}.{name} finger width {size.width} um is outside "
                             f"{span.widths[0] / 1000:.2f} to {span.widths[-1] / 1000:.2f} um "
                             f"on the {span.widths.step / 1000:.2f} um step")
