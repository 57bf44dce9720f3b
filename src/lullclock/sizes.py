"""Device sizes: fingers times finger width"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import row
from .topology import template


class SizesError(ValueError):
    """A sizes file that can't be used"""


@dataclass(frozen=True)
class Size:
    fingers: int
    width: float  # finger width, um

    @property
    def width_nm(self):
        return round(self.width * 1000)

    @property
    def total(self):
        return self.fingers * self.width


def check_size(cell, device, size):
    """Refuse a size that the row or the model bins can't hold"""
    where = f"{cell}.{device.name}"
    if not isinstance(size.fingers, int) or isinstance(size.fingers, bool) or size.fingers < 1:
        raise SizesError(f"{where}: fingers must be a whole number of at least 1, not {size.fingers!r}")
    if not isinstance(size.width, (int, float)) or isinstance(size.width, bool) or not math.isfinite(size.width):
        raise SizesError(f"{where}: width must be a number of um, not {size.width!r}")
    nm = size.width * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % row.FINGER_STEP:
        raise SizesError(f"{where}: finger width {size.width} um is not on the {row.FINGER_STEP / 1000} um step")
    low, high = row.FINGER_MIN, row.FINGER_MAX[device.kind]
    if not low <= round(nm) <= high:
        raise SizesError(
            f"{where}: finger width {size.width} um is outside {low / 1000} to {high / 1000} um "
            f"for a {device.kind}fet finger")


def parse_sizes(text, cell, source="sizes"):
    """Read one cell's sizes from TOML text, checking every device"""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{source}: not valid TOML: {error}") from None
    topology = template(cell)
    table = data.get(cell)
    if not isinstance(table, dict):
        raise SizesError(f"{source}: no table [{cell}]")
    names = {device.name for device in topology.devices}
    extra = sorted(set(table) - names)
    if extra:
        raise SizesError(f"{source}: [{cell}] names devices the topology lacks: {', '.join(extra)}")
    sizes = {}
    for device in topology.devices:
        entry = table.get(device.name)
        if not isinstance(entry, dict):
            raise SizesError(f"{source}: [{cell}] has no size for {device.name}")
        unknown = sorted(set(entry) - {"fingers", "width"})
        if unknown or "fingers" not in entry or "width" not in entry:
            raise SizesError(f"{source}: {cell}.{device.name} needs exactly fingers and width")
        size = Size(entry["fingers"], entry["width"])
        check_size(cell, device, size)
        sizes[device.name] = size
    return sizes


def load_sizes(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SizesError(f"{path}: not a UTF-8 text file") from None
    return parse_sizes(text, cell, str(path))


def format_sizes(cell, sizes):
    """Write one cell's sizes as a TOML table"""
    lines = [f"[{cell}]"]
    for name, size in sizes.items():
        lines.append(f"{name} = {{ fingers = {size.fingers}, width = {size.width:.2f} }}")
    return "\n".join(lines) + "\n"
