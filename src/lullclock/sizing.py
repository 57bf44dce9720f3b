"""One step of the sizing loop: schematic, layout, extraction and step bench"""

import contextlib
import time
from dataclasses import dataclass
from pathlib import Path

from . import extract as extraction
from . import kit as kit_extraction
from .deck import KIT, models, pdk_root
from .kit import KitError
from .layout import build
from .layout.draw import DrawError
from .layout.frame import FrameError
from .layout.route import RouteError
from .lef import LefError, write_lef
from .ngspice import SimulationError, ToolError
from .schematic import schematic
from .spice import SpiceError
from .step import DRIVERS, StepBench, lef_area

REFERENCE = f"{KIT}__dfxtp_1"
KIT_LEF = f"sky130A/libs.ref/{KIT}/lef/{KIT}.lef"
PROGRAM = "lullclock size"

# The step bench's corner
PROCESS, VDD, TEMPERATURE = "tt", 1.8, 25


class DesignFailure(Exception):
    """A candidate that can't be drawn, matched or simulated: an infeasible trial"""

    def __init__(self, stage, message):
        super().__init__(f"{stage}: {message}")
        self.stage = stage
        self.message = message

    def __reduce__(self):
        # Rebuild from both fields, so that a failure crosses from a worker process intact
        return type(self), (self.stage, self.message)


class ToolFailure(RuntimeError):
    """A tool that failed on its own, which stops the run"""


@dataclass(frozen=True)
class Kit:
    """The kit's cells extracted with rc: the reference flip-flop and the bench's drivers and load"""

    netlists: dict  # cell to extracted netlist

    @property
    def drivers(self):
        return [self.netlists[cell] for cell in DRIVERS]


def header():
    return models(pdk_root(), PROCESS, TEMPERATURE)


def extract_kit(folder, signoff="signoff", project="."):
    """Extract the reference flip-flop and the drivers with rc once for a run"""
    try:
        return Kit(kit_extraction.extract(folder, [REFERENCE, *DRIVERS], signoff, project))
    except (KitError, OSError) as error:
        raise ToolFailure(str(error)) from None


def figure_table(figures, area=None, sites=None):
    """Every figure of a step by name: energies in fJ, times in ps, area in um2"""
    table = dict(figures.table())
    table["d_to_q"] = figures.d_to_q
    table["skew_tolerance"] = figures.skew_tolerance
    if area is not None:
        table["area"] = area
    if sites is not None:
        table["sites"] = sites
    return table


def measure(cell, netlists, folder):
    """Run the step bench on one flip-flop at tt and return its figures"""
    missing = [str(path) for path in netlists if not Path(path).is_file()]
    if missing:
        raise ToolFailure(f"no netlist {', '.join(missing)}")
    try:
        bench = StepBench(cell, netlists, header(), VDD)
        return bench.measure(folder)
    except ToolError as error:
        raise ToolFailure(str(error)) from None
    except SpiceError as error:
        raise ToolFailure(f"bench netlists: {error}") from None
    except SimulationError as error:
        raise DesignFailure("bench", str(error)) from None


def measure_reference(kit, folder):
    """Figure table of the kit's flip-flop, its area from the kit's LEF"""
    figures = measure(REFERENCE, [kit.netlists[REFERENCE], *kit.drivers], folder)
    try:
        area = lef_area([f"{pdk_root()}/{KIT_LEF}"], REFERENCE)
    except (SpiceError, ToolError) as error:
        raise ToolFailure(str(error)) from None
    return figure_table(figures, area)


def run_step(cell, sizes, folder, kit, signoff="signoff", project=".", source="a sizing trial", times=None):
    """Write, draw, extract and measure one candidate in FOLDER; return its figure table

    A candidate that fails raises DesignFailure with its stage; a tool that
    fails raises ToolFailure. TIMES, where given, takes the seconds of each stage.
    """
    times = {} if times is None else times
    started = time.monotonic()
    folder = Path(folder)
    log = folder / "step.log"
    folder.mkdir(parents=True, exist_ok=True)

    # Write the schematic
    schematic_path = folder / "cells" / f"{cell}.spice"
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    schematic_path.write_text(schematic(cell, sizes, source))

    # Draw the layout and its abstract, keeping their lines in the step's log
    gds = folder / "build" / "gds" / f"{cell}.gds"
    with log.open("w") as stream, contextlib.redirect_stdout(stream):
        try:
            report = build.build_cell(schematic_path, gds, say=lambda line: print(f"layout: {line}"))
        except (RouteError, FrameError, DrawError) as error:
            raise DesignFailure("layout", " ".join(str(error).split())) from None
        try:
            lef = write_lef(gds, folder / "lef")
        except LefError as error:
            raise DesignFailure("abstract", " ".join(str(error).split())) from None
    try:
        area = lef_area([lef], cell)
    except SpiceError as error:
        raise DesignFailure("abstract", str(error)) from None
    width = build.WIDTH_LINE.search("\n".join(report))
    times["layout"] = time.monotonic() - started

    # Match and extract it with signoff, this folder as the root
    try:
        extraction.prepare(folder, cell, PROGRAM, project)
    except OSError as error:
        raise ToolFailure(f"configuration not copied into {folder}: {error}") from None
    found = extraction.extract(folder, [cell], signoff)
    if found.outcome == "mismatch":
        raise DesignFailure("extract", found.detail)
    if found.outcome != "match":
        raise ToolFailure(f"signoff extract: {found.detail} (see {folder / 'extract.log'})")
    times["extract"] = time.monotonic() - started - times["layout"]

    # Measure the extracted netlist
    figures = measure(cell, [found.netlist, *kit.drivers], folder / "bench")
    times["bench"] = time.monotonic() - started - times["layout"] - times["extract"]
    return figure_table(figures, area, int(width.group(1)) if width else None)
