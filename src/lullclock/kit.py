"""The kit's cells beside lullclock cells, extracted with rc"""

import shutil
import tomllib
from pathlib import Path

from . import extract as extraction
from .spice import SpiceError, read_subcircuit

CONFIG = Path("signoff") / "kit.toml"


class KitError(RuntimeError):
    """A kit cell that could not be extracted with rc"""


def listed(project="."):
    """The kit cells that the project's kit configuration lists"""
    path = Path(project) / CONFIG
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: can't read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not TOML: {error}") from None
    library = data.get("library", {})
    if not isinstance(library, dict) or library.get("parasitics") != "rc":
        raise KitError(f"{path}: [library] does not set parasitics = \"rc\"")
    return list(library.get("cells", [])) + [entry.get("name") for entry in data.get("cell", [])]


def resistors(path, cell):
    """How many resistors the subcircuit CELL holds in the netlist PATH"""
    subcircuit = read_subcircuit(path, cell)
    return sum(1 for element in subcircuit.elements if element.words[0][0].upper() == "R")


def extract(folder, cells, signoff="signoff", project="."):
    """Extract kit CELLS with rc in FOLDER, used as the root; return each cell's netlist

    Refuse a cell that the kit configuration does not list, and a netlist that
    holds no resistor, since either would set a faster c netlist beside an rc one.
    """
    folder = Path(folder)
    known = listed(project)
    missing = [cell for cell in cells if cell not in known]
    if missing:
        raise KitError(f"{', '.join(missing)} not listed in {CONFIG}, so signoff would extract "
                       f"{'it' if len(missing) == 1 else 'them'} with capacitance only")

    # Copy the configuration into the folder
    (folder / CONFIG.parent).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path(project) / CONFIG, folder / CONFIG)

    # Extract every cell in one call
    found = extraction.extract(folder, cells, signoff, CONFIG)
    if found.outcome != "match":
        raise KitError(f"signoff extract of the kit's cells: {found.detail} (see {folder / 'extract.log'})")
    netlists = {cell: folder / "build" / "extracted" / f"{cell}.spice" for cell in cells}

    # Refuse a netlist without resistance
    for cell, netlist in netlists.items():
        try:
            count = resistors(netlist, cell)
        except SpiceError as error:
            raise KitError(f"extracted {cell}: {error}") from None
        if count == 0:
            raise KitError(f"{netlist}: {cell} holds no resistor, so it was not extracted with rc")
    return netlists
