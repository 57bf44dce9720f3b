"""Liberty characterisation of the flip-flop"""

import argparse
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .deck import KIT, close_block, models, number, open_block, pdk_root
from .ngspice import Analysis, SimulationError, begin, end, simulate
from .spice import SpiceError, read_subcircuits
from .step import LEVEL, PUSHOUT, judge_capture, lef_area, level_right

# Library thresholds: delays at 50%, slews from 20% to 80% of the swing
THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
KIT_CELL = f"{KIT}__dfxtp_1"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")
OPTIONS = ".option klu method=gear reltol=1e-3"

# Largest load on Q and Q_N, in pF: Q is the storage node, so its max_capacitance is the table's end
LOAD_END = 0.0618331
TABLE_SIZE = 7

# Add at most this many points on each axis where a table bends sharply
BEND_POINTS = 2

# A bend is sharp where the three-point curve leaves the straight line at a midpoint by more
# than signoff's arcs check allows a table entry, 5% or 2 ps
BEND_SHARE = 0.05
BEND_FLOOR = 2e-3  # ns

# Time after an input edge for the cell to settle, in s, before a bench reads it
SETTLE = 3e-9
SETTLE_PER_PF = 60e-9

# Searches: fixed halvings over windows that grow with the slews
SEARCH_STEPS = 14
SEARCH_MARGIN = (0.5e-9, 1.0e-9)  # beyond the ramps, below and above
PULSE_FLOOR = 1e-12

# Leakage is solved at this gmin: the default 1e-12 S across every junction is several times the cell's own leakage
LEAKAGE_GMIN = 1e-15

# Time step limits, and how long before a window's end its levels are read, in s. A timing
# run's step grows with the load it times: at 50 ps Q_N's 39 ps fall read 55 to 66 ps
MAX_STEP = 50e-12
TIMING_STEP = 5e-12
TIMING_STEP_PER_PF = 0.5e-9
READ_BEFORE = 10e-12


class CharacterisationError(SimulationError):
    """A measurement that can't be turned into a Liberty figure"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float

    @property
    def label(self):
        """The kit's corner name, such as tt_025C_1v80"""
        degrees = f"n{-self.temperature:02.0f}" if self.temperature < 0 else f"{self.temperature:03.0f}"
        return f"{self.process}_{degrees}C_{self.vdd:.2f}".replace(".", "v")


def read_corners(path):
    """Corners of the specification, by name"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        found[corner.name] = corner
    if not found:
        raise CharacterisationError(f"{path}: no [[corner]]")
    return found


def kit_library(root, corner):
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"{KIT}__{corner.label}.lib"


# Indices

def kit_indices(path):
    """CLK slews and Q loads of the kit's delay tables, and its constraint slews, in ns and pF"""
    cell = liberty.read(path).one("cell", KIT_CELL)
    arc = cell.one("pin", "Q").one("timing")
    (slews, loads), _ = liberty.table(arc.one("cell_rise"))
    setup = cell.one("pin", "D").timing("setup_rising")
    (constraint, _), _ = liberty.table(setup.one("rise_constraint"))
    return slews, loads, constraint


def load_index(kit_loads, end=LOAD_END, size=TABLE_SIZE):
    """The kit's loads up to END, then END, filled to SIZE at the middle of the widest ratio"""
    loads = [load for load in kit_loads if load < end * (1 - 1e-6)] + [end]
    while len(loads) < size:
        ratios = [(b / a, index) for index, (a, b) in enumerate(zip(loads, loads[1:]))]
        _, widest = max(ratios)
        loads.insert(widest + 1, math.sqrt(loads[widest] * loads[widest + 1]))
    return loads


def bend_points(index, rows, along_rows):
    """Midpoints of segments next to a sharp bend, sharpest first

    ROWS[i][j] is the table at slew i and load j. Along loads (ALONG_ROWS) each
    row is tried; along slews each column. A middle point bends sharply when the
    parabola through it and its neighbours leaves the straight line between its
    neighbours by BEND_SHARE of the value, or BEND_FLOOR, at the two midpoints.
    """
    lines = rows if along_rows else [list(column) for column in zip(*rows)]
    found = {}
    for line in lines:
        for middle in range(1, len(index) - 1):
            x0, x1, x2 = index[middle - 1:middle + 2]
            y0, y1, y2 = line[middle - 1:middle + 2]
            for a, b in ((middle - 1, middle), (middle, middle + 1)):
                x = (index[a] + index[b]) / 2
                curve = (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
                straight = line[a] + (line[b] - line[a]) * (x - index[a]) / (index[b] - index[a])
                miss = abs(curve - straight)
                if miss > max(BEND_SHARE * abs(straight), BEND_FLOOR):
                    found[x] = max(found.get(x, 0.0), miss)
    return [x for x, _ in sorted(found.items(), key=lambda item: -item[1])]


# Waveforms

def ramp(slew):
    """Full swing time of an input whose 20-80% slew is SLEW"""
    return slew / (SLEW_HIGH - SLEW_LOW)


def settle(load):
    return SETTLE + SETTLE_PER_PF * load


def pwl(points):
    return " ".join(f"{number(t)} {number(v)}" for t, v in points)


class Edges:
    """A piecewise-linear input built edge by edge, each edge given by its 50% time"""

    def __init__(self, start):
        self.points = [(0.0, start)]
        self.level = start

    def to(self, middle, slew, level):
        full = ramp(slew)
        self.points += [(middle - full / 2, self.level), (middle + full / 2, level)]
        self.level = level
        return self

    def text(self):
        return pwl(self.points)


# Bench circuit

PULL = 1e-3  # S, while the start state is set
PULL_RELEASE = (0.5e-9, 0.6e-9)
FIRST_ACTION = 1e-9


class Bench:
    """One flip-flop driven by ideal ramps, with its own supply, load capacitors and start-state pulls

    Each analysis of a session sets its start state with conductances that pull Q
    and Q_N to their rails until PULL_RELEASE, so that the operating point is a
    written state and not the keeper pair's metastable point.
    """

    def __init__(self, cell, netlists, corner, header=None, fixture=()):
        self.cell = cell

        # Name the netlists absolutely, since each session runs in its own folder
        self.netlists = [str(Path(path).resolve()) for path in netlists]
        self.corner = corner
        self.header = list(header) if header is not None else models(pdk_root(), corner.process,
                                                                       corner.temperature)
        self.fixture = list(fixture)
        subcircuits = read_subcircuits(self.netlists)
        if cell.lower() not in subcircuits:
            raise SpiceError(f"no subcircuit {cell} in {', '.join(self.netlists)}")
        self.subcircuit = subcircuits[cell.lower()]
        if sorted(self.subcircuit.ports) != sorted(PORTS):
            raise SpiceError(f"{cell} has ports {' '.join(self.subcircuit.ports)}; "
                             f"the characteriser drives {' '.join(PORTS)}")

    @property
    def vdd(self):
        return self.corner.vdd

    def dut(self, name, clock, data, supply, q, q_n):
        nodes = {"CLK": clock, "D": data, "VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply,
                 "Q": q, "Q_N": q_n}
        return f"x{name} " + " ".join(nodes[port] for port in self.subcircuit.ports) + f" {self.cell}"

    def prologue(self, title):
        return [f"* {self.cell} {title} at {self.corner.name}", *self.header,
                *[f".include {path}" for path in self.netlists]]

    def circuit(self, title):
        vdd = number(self.vdd)
        lines = self.prologue(title) + [
            OPTIONS, "",
            "* supply, inputs and loads",
            f"vp vp 0 {vdd}", "vclk clk 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)",
            self.dut("dut", "clk", "d", "vp", "q", "q_n"),
            "cq q 0 1f", "cqn q_n 0 1f",
            "", "* start-state pulls, in S",
            "vpull0 pull0 0 pwl(0 0 1 0)", "vpull1 pull1 0 pwl(0 0 1 0)",
            f"bq q 0 i = v(pull0) * v(q) + v(pull1) * (v(q) - {vdd})",
            f"bqn q_n 0 i = v(pull1) * v(q_n) + v(pull0) * (v(q_n) - {vdd})"]
        if self.fixture:
            lines += ["", "* fixture", *self.fixture]
        return lines

    @staticmethod
    def start(bit):
        """Control lines that store BIT before the analysis's first edge"""
        held = pwl([(0, PULL), (PULL_RELEASE[0], PULL), (PULL_RELEASE[1], 0)])
        return [f"alter @vpull{bit}[pwl] = [ {held} ]", f"alter @vpull{1 - bit}[pwl] = [ 0 0 1 0 ]"]

    def deck(self, title, runs):
        """One session: the bench, then each run's control lines in turn"""
        lines = self.circuit(title) + ["", ".control", "save v(q) v(q_n) i(vp) i(vclk) i(vd)"]
        for run in runs:
            lines += run.lines
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


@dataclass
class Run:
    """Control lines of one or more analyses in a session, and an estimate of their cost"""

    analyses: list
    lines: list
    cost: float


def tran(stop, step=MAX_STEP):
    return f"tran {number(step / 10)} {number(stop)} 0 {number(step)}"


# Timing and power at one slew and one pair of loads

EVENTS = ("still_0", "precharge_0", "data_rise", "capture_1", "precharge_1", "still_1", "precharge_2",
          "data_fall", "capture_0", "precharge_3")
STORED = dict(zip(EVENTS, (0, 0, 0, 1, 1, 1, 1, 1, 0, 0)))

# Runs with a heavier load time only the captures
CAPTURES = ("data_rise", "capture_1", "precharge_1", "data_fall", "capture_0")


def id_slew(slew):
    return f"s{round(slew * 1e6)}"


def id_load(load):
    return f"l{round(load * 1e8)}"


class Timing:
    """CLK and D edges at one slew with Q and Q_N loaded, starting from a stored 0

    Q and Q_N switch at capture_1 and capture_0. still_0 and still_1 are rising CLK
    edges that leave Q as it is, and precharge_N are the falling edges after them.
    """

    def __init__(self, bench, slew, q_load, q_n_load, events=EVENTS):
        self.bench, self.slew, self.q_load, self.q_n_load = bench, slew, q_load, q_n_load
        self.events = tuple(events)
        self.phase = ramp(slew * 1e-9) + settle(max(q_load, q_n_load))
        self.name = f"timing_{id_slew(slew)}_{id_load(q_load)}_{id_load(q_n_load)}"
        self.step = TIMING_STEP + TIMING_STEP_PER_PF * max(q_load, q_n_load)

    def start(self, event):
        return FIRST_ACTION + self.events.index(event) * self.phase

    def middle(self, event):
        return self.start(event) + ramp(self.slew * 1e-9) / 2

    @property
    def stop(self):
        return FIRST_ACTION + len(self.events) * self.phase

    def sources(self):
        vdd, slew = self.bench.vdd, self.slew * 1e-9
        clock, data = Edges(0.0), Edges(0.0)
        for event in self.events:
            if event.startswith(("still", "capture")):
                clock.to(self.middle(event), slew, vdd)
            elif event.startswith("precharge"):
                clock.to(self.middle(event), slew, 0.0)
            else:
                data.to(self.middle(event), slew, vdd if event == "data_rise" else 0.0)
        return clock.text(), data.text()

    def measures(self):
        names = []
        for event in ("capture_1", "capture_0"):
            for node in ("q", "q_n"):
                names += [f"{self.name}_{event}_{node}_{level}" for level in ("low", "mid", "high")]
        for event in self.events:
            names += [f"{self.name}_{event}_{part}" for part in ("energy", "clock", "data", "q")]
        return names

    def run(self):
        name, vdd = self.name, self.bench.vdd
        clock, data = self.sources()
        lines = ["", f"* timing at slew {self.slew:g} ns, Q {self.q_load:g} pF, Q_N {self.q_n_load:g} pF",
                 *self.bench.start(0),
                 f"alter @vclk[pwl] = [ {clock} ]", f"alter @vd[pwl] = [ {data} ]",
                 f"alter cq = {number(self.q_load * 1e-12)}", f"alter cqn = {number(self.q_n_load * 1e-12)}",
                 tran(self.stop, self.step), *open_block(name)]
        for event, rising in (("capture_1", True), ("capture_0", False)):
            start, stop = number(self.start(event)), number(self.start(event) + self.phase)
            for node, up in (("q", rising), ("q_n", not rising)):
                edge = "rise" if up else "fall"
                for level, share in (("low", SLEW_LOW), ("mid", THRESHOLD), ("high", SLEW_HIGH)):
                    lines.append(f"meas tran {name}_{event}_{node}_{level} when v({node})={number(share * vdd)} "
                                 f"{edge}=LAST from={start} to={stop}")
        for event in self.events:
            start, stop = number(self.start(event)), number(self.start(event) + self.phase)
            lines += [f"meas tran {name}_{event}_energy integ i(vp) from={start} to={stop}",
                      f"meas tran {name}_{event}_clock integ i(vclk) from={start} to={stop}",
                      f"meas tran {name}_{event}_data integ i(vd) from={start} to={stop}",
                      f"meas tran {name}_{event}_q find v(q) at="
                      f"{number(self.start(event) + self.phase - READ_BEFORE)}"]
        lines += close_block(name) + ["destroy all"]
        return Run([Analysis(name, self.stop, tuple(self.measures()))], lines, self.stop * MAX_STEP / self.step)

    def read(self, values):
        """Delays and slews in ns, energies in pJ and input charges in C, after checking Q after every event"""
        name, vdd = self.name, self.bench.vdd
        for event in self.events:
            bit = STORED[event]
            volts = values[f"{name}_{event}_q"]
            if abs(volts - bit * vdd) > 0.02 * vdd:
                raise CharacterisationError(f"{name}: Q = {volts:.3f} V at the end of {event}, which leaves "
                                            f"{bit}; the cell failed or did not settle")
        found = {}
        for event, rising in (("capture_1", True), ("capture_0", False)):
            clock = self.middle(event)
            for node, up in (("q", rising), ("q_n", not rising)):
                low, mid, high = (values[f"{name}_{event}_{node}_{level}"] for level in ("low", "mid", "high"))
                ordered = low < mid < high if up else high < mid < low
                if mid <= clock or not ordered:
                    raise CharacterisationError(f"{name}: {node} crossings out of order at {event}")
                found[(node, "rise" if up else "fall")] = ((mid - clock) * 1e9, abs(high - low) * 1e9)
        energy = {event: -vdd * values[f"{name}_{event}_energy"] * 1e12 for event in self.events}
        charge = {event: (values[f"{name}_{event}_clock"], values[f"{name}_{event}_data"]) for event in self.events}
        return found, energy, charge


# Captures: setup, hold and pulse width searches

@dataclass(frozen=True)
class Search:
    """A search for the least offset or width at which a capture is right and in time

    KIND is setup or hold, with EDGE the edge of D that moves, or high or low, a
    CLK pulse with VALUE the bit captured. Slews are in ns and the load on Q in pF.
    """

    kind: str
    clock_slew: float
    data_slew: float
    edge: str = ""
    value: int = 0
    load: float = 0.0
    side: float = 0.0

    @property
    def name(self):
        tag = self.edge or str(self.value)
        return f"{self.kind}_{tag}_{id_slew(self.clock_slew)}_{id_slew(self.data_slew)}"

    @property
    def bit(self):
        """The bit the capture must store"""
        if self.kind == "setup":
            return int(self.edge == "rise")
        if self.kind == "hold":
            return int(self.edge != "rise")
        return self.value

    @property
    def clock_ramp(self):
        return ramp(self.clock_slew * 1e-9)

    @property
    def data_ramp(self):
        return ramp(self.data_slew * 1e-9)

    def window(self):
        """Offsets or widths searched, in s"""
        if self.kind in ("setup", "hold"):
            spread = (self.clock_ramp + self.data_ramp) / 2
            return -spread - SEARCH_MARGIN[0], spread + SEARCH_MARGIN[1]
        return PULSE_FLOOR, self.clock_ramp + settle(self.load)

    def times(self):
        """Middle of the capturing CLK edge, and the stop time, in s"""
        low, high = self.window()
        clock, data = self.clock_ramp, self.data_ramp
        if self.kind in ("setup", "hold"):
            edge = FIRST_ACTION + max(high, -low) + data + clock
            return edge, edge + max(high, 0.0) + data + settle(self.load)
        first = FIRST_ACTION + clock
        if self.kind == "high":
            return first, first + high + clock + settle(self.load)
        edge = first + clock + settle(self.load) + high
        return edge, edge + clock + settle(self.load)

    def source_lines(self, vdd):
        """Control lines that set CLK and D for a capture at the offset or width held in x"""
        edge, _ = self.times()
        clock, data = number(self.clock_ramp), number(self.data_ramp)
        if self.kind in ("setup", "hold"):
            old = vdd * (1 - self.bit) if self.kind == "setup" else vdd * self.bit
            rise = pwl([(0, 0), (edge - self.clock_ramp / 2, 0), (edge + self.clock_ramp / 2, vdd)])
            sign = "-" if self.kind == "setup" else "+"
            return [f"let a = {number(edge)} {sign} x - {data} / 2", f"let b = a + {data}",
                    f"alter @vclk[pwl] = [ {rise} ]",
                    f"alter @vd[pwl] = [ 0 {number(old)} $&a {number(old)} $&b {number(vdd - old)} ]"]

        # Narrow pulses become triangles with the same slopes and 50% width
        rest, top = (0.0, vdd) if self.kind == "high" else (vdd, 0.0)
        if self.kind == "high":
            lines = [f"let a = {number(edge - self.clock_ramp / 2)}"]
        else:
            lines = [f"let a = {number(edge)} - x - {clock} / 2"]
        lines += [f"let pk = {number(top)}", f"let ts = a + {clock}", "let te = a + x",
                  f"if x < {clock}",
                  f"  let pk = {number(rest)} + ({number(top - rest)}) * (x + {clock}) / (2 * {clock})",
                  f"  let ts = a + (x + {clock}) / 2", "  let te = ts + 1e-15", "end",
                  "let e = te + (ts - a)"]
        now = number(vdd * self.bit)
        if self.kind == "high":
            return lines + ["alter @vclk[pwl] = [ 0 0 $&a 0 $&ts $&pk $&te $&pk $&e 0 ]",
                            f"alter @vd[pwl] = [ 0 {now} 1 {now} ]"]

        # Store the other bit at a first edge, then move D while CLK is high
        first = FIRST_ACTION + self.clock_ramp
        v, other = number(vdd), number(vdd * (1 - self.bit))
        moved = first + self.clock_ramp / 2 + settle(self.load) / 2
        return lines + [f"alter @vclk[pwl] = [ 0 0 {number(first - self.clock_ramp / 2)} 0 "
                        f"{number(first + self.clock_ramp / 2)} {v} $&a {v} $&ts $&pk $&te $&pk $&e {v} ]",
                        f"alter @vd[pwl] = [ 0 {other} {number(moved)} {other} {number(moved + 10e-12)} {now} ]"]

    def start_bit(self):
        """Q before the capture: the capture changes it, so that clock-to-Q can be timed"""
        return 1 - self.bit


class Captures:
    """In-session search: a reference capture at the window's top, both ends, then halvings"""

    def __init__(self, bench, search, steps=SEARCH_STEPS):
        self.bench, self.search, self.steps = bench, search, steps

    def names(self):
        prefix = self.search.name
        return [f"{prefix}_reference", f"{prefix}_low", f"{prefix}_high"] + [
            f"{prefix}_{step}" for step in range(1, self.steps + 1)]

    def capture(self, name, judged):
        """Control lines of one capture at the offset or width in $x, judged against $limit where JUDGED"""
        search, vdd = self.search, self.bench.vdd
        edge, stop = search.times()
        right = (f"{name}_q >= {number((1 - LEVEL) * vdd)}" if search.bit
                 else f"{name}_q <= {number(LEVEL * vdd)}")
        lines = ["", "let x = $x", *self.bench.start(search.start_bit()), *search.source_lines(vdd),
                 f"alter cq = {number(search.load * 1e-12)}", f"alter cqn = {number(search.side * 1e-12)}",
                 tran(stop), *open_block(name), f"let {name}_offset = $x", f"print {name}_offset",
                 f"meas tran {name}_q find v(q) at={number(stop - READ_BEFORE)}",
                 f"if {right}",
                 f"  meas tran {name}_cross when v(q)={number(THRESHOLD * vdd)} cross=LAST "
                 f"from={number(edge - search.clock_ramp)}",
                 "else", f"  let {name}_cross = 0", f"  print {name}_cross", "end"]
        if judged:
            lines += [f"let {name}_pass = 0", f"if {right}", f"  if {name}_cross - {number(edge)} <= $limit",
                      f"    let {name}_pass = 1", "  end", "end", f"print {name}_pass"]
        return lines + close_block(name)

    def reference(self):
        """Control lines of the capture at the window's top, whose clock-to-Q sets $limit"""
        prefix = self.search.name
        edge, _ = self.search.times()
        _, high = self.search.window()
        return [f"set x = {number(high)}", *self.capture(f"{prefix}_reference", False),
                f"let limit = {number(1 + PUSHOUT)} * ({prefix}_reference_cross - {number(edge)})",
                'set limit = "$&limit"', "destroy all"]

    def analysis(self, name, judged=True):
        _, stop = self.search.times()
        parts = ("offset", "q", "cross", "pass") if judged else ("offset", "q", "cross")
        return Analysis(name, stop, tuple(f"{name}_{part}" for part in parts))

    def run(self):
        search = self.search
        prefix = search.name
        low, high = search.window()
        _, stop = search.times()
        lines = ["", f"* {search.kind} search {prefix}"]

        # Time the reference capture, then check both ends and halve
        lines += self.reference()
        lines += [f"set x = {number(low)}", *self.capture(f"{prefix}_low", True), "destroy all"]
        lines += [f"set x = {number(high)}", *self.capture(f"{prefix}_high", True), "destroy all"]
        lines += [f"set lower = {number(low)}", f"set upper = {number(high)}"]
        for step in range(1, self.steps + 1):
            name = f"{prefix}_{step}"
            lines += ["let middle = ($lower + $upper) / 2", 'set x = "$&middle"']
            lines += self.capture(name, True)
            lines += [f"if {name}_pass > 0.5", '  set upper = "$x"', "else", '  set lower = "$x"', "end",
                      "destroy all"]
        analyses = [self.analysis(name, not name.endswith("_reference")) for name in self.names()]
        return Run(analyses, lines, stop * len(analyses))

    def sweep(self, offsets):
        """A reference capture, then one capture at each offset or width in s, with no halving"""
        prefix = self.search.name
        _, stop = self.search.times()
        lines = ["", f"* {self.search.kind} sweep {prefix}", *self.reference()]
        analyses = [self.analysis(f"{prefix}_reference", False)]
        for index, offset in enumerate(offsets):
            name = f"{prefix}_sweep_{index}"
            lines += [f"set x = {number(offset)}", *self.capture(name, True), "destroy all"]
            analyses.append(self.analysis(name))
        return Run(analyses, lines, stop * len(analyses))

    def swept(self, values, offsets):
        """Whether each capture of a sweep passed"""
        limit = self.limit(values)
        return [self.passed(values, f"{self.search.name}_sweep_{index}", limit) for index in range(len(offsets))]

    def limit(self, values):
        search, vdd = self.search, self.bench.vdd
        prefix = search.name
        edge, _ = search.times()
        reference = values[f"{prefix}_reference_cross"]
        if not level_right(search.bit, values[f"{prefix}_reference_q"], vdd) or reference <= edge:
            raise CharacterisationError(f"{prefix}: the reference capture is wrong "
                                        f"(Q = {values[f'{prefix}_reference_q']:.3f} V)")
        return (1 + PUSHOUT) * (reference - edge)

    def passed(self, values, name, limit):
        """The session's verdict on one capture, refused where the reader disagrees"""
        search, vdd = self.search, self.bench.vdd
        edge, _ = search.times()
        flag = values[f"{name}_pass"]
        if flag not in (0, 1):
            raise CharacterisationError(f"{name}: pass flag {flag}")
        mine = judge_capture(search.bit, values[f"{name}_q"], edge, values[f"{name}_cross"], limit, vdd)
        near = abs(values[f"{name}_cross"] - edge - limit) <= 0.05e-12
        if mine != bool(flag) and not near:
            raise CharacterisationError(f"{name}: the session judged {int(flag)}, the reader {int(mine)}")
        return bool(flag)

    def result(self, values):
        """Replay the halvings from the printed captures and return the offset or width in ns"""
        prefix = self.search.name
        limit = self.limit(values)
        low, high = self.search.window()
        if self.passed(values, f"{prefix}_low", limit):
            raise CharacterisationError(f"{prefix}: the capture passes at {low * 1e12:.4g} ps, "
                                        f"the bottom of the search window")
        if not self.passed(values, f"{prefix}_high", limit):
            raise CharacterisationError(f"{prefix}: the capture fails at {high * 1e12:.4g} ps, "
                                        f"the top of the search window")
        for step in range(1, self.steps + 1):
            name = f"{prefix}_{step}"
            offset = values[f"{name}_offset"]

            # The session carries the bounds in six digits
            if abs(offset - (low + high) / 2) > 0.01 * (high - low):
                raise CharacterisationError(f"{name}: ran at {offset * 1e12:.6g} ps, not halfway between "
                                            f"{low * 1e12:.6g} and {high * 1e12:.6g} ps")
            if self.passed(values, name, limit):
                high = offset
            else:
                low = offset
        return high * 1e9


# Leakage from operating points

STATES = tuple((clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1))
STORAGE = ("q", "q_n", "sb", "rb")


def when(clock, data, stored):
    return "&".join(name if level else f"!{name}" for name, level in (("CLK", clock), ("D", data), ("Q", stored)))


def state_name(state):
    return "leak_" + "".join(str(level) for level in state)


def storage_nets(name):
    """Nets of Q, Q_N, SB and RB of one state's copy in the leakage deck"""
    return {"q": f"q_{name}", "q_n": f"qn_{name}", "sb": f"x{name}.sb", "rb": f"x{name}.rb"}


def storage_levels(clock, stored):
    """Levels of Q, Q_N, SB and RB, in shares of VDD, in a state

    SB and RB are precharged while CLK is low. While it is high, the side chosen
    by the stored bit is low: a stored 1 came from SB falling, since S = !SB.
    """
    if clock:
        sb, rb = (0, 1) if stored else (1, 0)
    else:
        sb, rb = 1, 1
    return {"q": stored, "q_n": 1 - stored, "sb": sb, "rb": rb}


class Leakage:
    """Every CLK, D and stored state as its own copy of the cell, solved in one operating point"""

    def __init__(self, bench):
        self.bench = bench

    def deck(self):
        bench, vdd = self.bench, self.bench.vdd
        lines = bench.prologue("leakage") + [OPTIONS, f".option gmin={number(LEAKAGE_GMIN)}", ""]
        for state in STATES:
            clock, data, stored = state
            name = state_name(state)
            levels = storage_levels(clock, stored)
            nodes = storage_nets(name)
            lines += [f"* {when(*state)}",
                      f"vp_{name} vp_{name} 0 {number(vdd)}",
                      f"vc_{name} c_{name} 0 {number(clock * vdd)}",
                      f"vd_{name} d_{name} 0 {number(data * vdd)}",
                      bench.dut(name, f"c_{name}", f"d_{name}", f"vp_{name}", nodes["q"], nodes["q_n"]),
                      ".nodeset " + " ".join(f"v({nodes[node]})={number(levels[node] * vdd)}" for node in STORAGE),
                      ""]
        if bench.fixture:
            lines += ["* fixture", *bench.fixture, ""]
        lines += [".control", "op", 'echo "lullclock leakage begin"']
        for state in STATES:
            clock, data, _ = state
            name = state_name(state)
            lines += [f"let {name}_power = -({number(vdd)} * i(vp_{name}) + {number(clock * vdd)} * i(vc_{name})"
                      f" + {number(data * vdd)} * i(vd_{name}))", f"print {name}_power"]
            for node, net in storage_nets(name).items():
                lines += [f"let {name}_{node} = v({net})", f"print {name}_{node}"]
        lines += ['echo "lullclock leakage end"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def analysis(self):
        measures = []
        for state in STATES:
            name = state_name(state)
            measures += [f"{name}_power"] + [f"{name}_{node}" for node in STORAGE]
        return Analysis("leakage", 0.0, tuple(measures), timed=False)

    def read(self, values):
        """Leakage of each state in nW, refusing a storage node between 10% and 90% of VDD or off its state"""
        vdd = self.bench.vdd
        found = {}
        for state in STATES:
            name = state_name(state)
            levels = storage_levels(state[0], state[2])
            for node in STORAGE:
                volts = values[f"{name}_{node}"]
                if LEVEL * vdd < volts < (1 - LEVEL) * vdd:
                    raise CharacterisationError(f"leakage {when(*state)}: {node} = {volts:.3f} V, between "
                                                f"{LEVEL:.0%} and {1 - LEVEL:.0%} of VDD")
                if not level_right(levels[node], volts, vdd):
                    raise CharacterisationError(f"leakage {when(*state)}: {node} = {volts:.3f} V, off the "
                                                f"state's level {levels[node] * vdd:.3g} V")
            found[state] = values[f"{name}_power"] * 1e9
        return found


# Plan and sessions

@dataclass
class Plan:
    """Indices of one corner's tables, in ns and pF"""

    slews: list
    loads: list
    constraint_slews: list

    @property
    def side(self):
        return self.loads[0]

    @property
    def largest(self):
        return self.loads[-1]


def plan_for(corner, root):
    slews, kit_loads, constraint_slews = kit_indices(kit_library(root, corner))
    return Plan(list(slews), load_index(kit_loads), list(constraint_slews))


def timings(bench, plan, slews, loads):
    """Timing runs for each slew and load: Q loaded with the other at the side load, then Q_N"""
    found = []
    for slew in slews:
        for load in loads:
            if load == plan.side:
                found.append(Timing(bench, slew, load, load))
            else:
                found.append(Timing(bench, slew, load, plan.side, CAPTURES))
                found.append(Timing(bench, slew, plan.side, load, CAPTURES))
    return found


def searches(bench, plan):
    found = []
    for clock in plan.constraint_slews:
        for data in plan.constraint_slews:
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    found.append(Captures(bench, Search(kind, clock, data, edge=edge, load=plan.side,
                                                        side=plan.side)))
        for kind in ("high", "low"):
            for value in (0, 1):
                found.append(Captures(bench, Search(kind, clock, clock, value=value, load=plan.largest,
                                                    side=plan.side)))
    return found


@dataclass
class Session:
    corner: str
    name: str
    deck: str
    analyses: list
    cost: float  # simulated time over the step, summed over its runs


def sessions(corner, bench, parts, count, tag):
    """Split the parts' runs into COUNT decks of about equal simulated time"""
    runs = sorted((part.run() for part in parts), key=lambda run: -run.cost)
    bins = [[0.0, []] for _ in range(max(1, min(count, len(runs))))]
    for run in runs:
        smallest = min(bins, key=lambda item: item[0])
        smallest[0] += run.cost
        smallest[1].append(run)
    return [Session(corner, f"{tag}_{index}", bench.deck(f"{tag} session {index}", bin_runs),
                    [analysis for run in bin_runs for analysis in run.analyses], cost)
            for index, (cost, bin_runs) in enumerate(bins)]


def run_sessions(found, jobs, work, log=print):
    """Run sessions, JOBS at once and the longest first; return each corner's printed measures"""
    values = {}

    def one(session):
        started = time.monotonic()
        printed = simulate(session.deck, Path(work) / session.corner / session.name, session.analyses)
        log(f"characterise: {session.corner} {session.name}: {len(session.analyses)} analyses in "
            f"{time.monotonic() - started:.0f} s")
        return session.corner, printed

    # Start the longest sessions first, so that the corners share the cores evenly
    ordered = sorted(found, key=lambda session: -session.cost)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for corner, printed in pool.map(one, ordered):
            values.setdefault(corner, {}).update(printed)
    return values


# Figures of one corner

@dataclass
class Figures:
    """A corner's measured figures, in ns, pF, pJ and nW"""

    corner: Corner
    plan: Plan
    tables: dict  # (pin, figure, edge) to rows over slews and loads
    clock_power: dict  # when to (rise, fall) lists over slews
    data_power: tuple  # (rise, fall) lists over slews
    capacitance: dict  # pin to (rise, fall)
    leakage: dict  # state to nW
    setup: dict  # D edge to rows over CLK and D slews
    hold: dict
    pulse: dict  # high or low to a list over CLK slews


def leakage_energy(leakage, seconds):
    """Leakage over a window, in pJ"""
    return sum(leakage.values()) / len(leakage) * 1e-9 * seconds * 1e12


def assemble(corner, plan, runs, values, leakage, captures):
    """Turn one corner's printed measures into tables"""
    vdd = corner.vdd
    read = {(run.slew, run.q_load, run.q_n_load): (run, *run.read(values)) for run in runs}
    side = plan.side
    tables = {}
    for pin in ("q", "q_n"):
        for figure in ("delay", "slew", "power"):
            for edge in ("rise", "fall"):
                tables[(pin, figure, edge)] = [[0.0] * len(plan.loads) for _ in plan.slews]
    for i, slew in enumerate(plan.slews):
        base_run, base_times, base_energy, _ = read[(slew, side, side)]
        for j, load in enumerate(plan.loads):
            for pin, key in (("q", (slew, load, side)), ("q_n", (slew, side, load))):
                run, times, energy, _ = read[key]
                for edge in ("rise", "fall"):
                    delay, slew_out = times[(pin, edge)]
                    tables[(pin, "delay", edge)][i][j] = delay
                    tables[(pin, "slew", edge)][i][j] = slew_out

                # Q rises at capture_1 and falls at capture_0; Q_N the other way
                for edge in ("rise", "fall"):
                    event = "capture_1" if (edge == "rise") == (pin == "q") else "capture_0"
                    # Each arc takes half the capture at the side loads and what its own load adds
                    switching = 0.5 * (run.q_load + run.q_n_load) * vdd ** 2
                    internal = energy[event] - leakage_energy(leakage, run.phase) - switching
                    base = base_energy[event] - leakage_energy(leakage, base_run.phase) - side * vdd ** 2
                    tables[(pin, "power", edge)][i][j] = internal - base / 2

    # Input power and capacitance from the runs with both outputs at the side load
    clock_power = {"!D&!Q": ([], []), "D&Q": ([], [])}
    data_power = ([], [])
    charges = {"CLK": ([], []), "D": ([], [])}
    for slew in plan.slews:
        run, _, energy, charge = read[(slew, side, side)]
        leak = leakage_energy(leakage, run.phase)
        for condition, (rise, fall) in (("!D&!Q", ("still_0", "precharge_0")), ("D&Q", ("still_1", "precharge_2"))):
            clock_power[condition][0].append(energy[rise] - leak)
            clock_power[condition][1].append(energy[fall] - leak)
        data_power[0].append(energy["data_rise"] - leak)
        data_power[1].append(energy["data_fall"] - leak)
        charges["CLK"][0].append(-charge["still_0"][0])
        charges["CLK"][1].append(charge["precharge_0"][0])
        charges["D"][0].append(-charge["data_rise"][1])
        charges["D"][1].append(charge["data_fall"][1])
    capacitance = {pin: tuple(sum(values_) / len(values_) / vdd * 1e12 for values_ in pair)
                   for pin, pair in charges.items()}

    # Constraints
    results = {capture.search: capture.result(values) for capture in captures}
    count = len(plan.constraint_slews)
    setup = {edge: [[0.0] * count for _ in range(count)] for edge in ("rise", "fall")}
    hold = {edge: [[0.0] * count for _ in range(count)] for edge in ("rise", "fall")}
    pulse = {"high": [0.0] * count, "low": [0.0] * count}
    for search, value in results.items():
        i = plan.constraint_slews.index(search.clock_slew)
        if search.kind in ("setup", "hold"):
            j = plan.constraint_slews.index(search.data_slew)
            (setup if search.kind == "setup" else hold)[search.edge][i][j] = value
        else:
            pulse[search.kind][i] = worst(pulse[search.kind][i], value)
    return Figures(corner, plan, tables, clock_power, data_power, capacitance, leakage, setup, hold, pulse)


def worst(a, b):
    """The larger of two constraints: both data values must be captured"""
    return a if a >= b else b


def refine(plan, runs, values):
    """Loads and slews to add where any delay or slew table bends sharply"""
    read = {(run.slew, run.q_load, run.q_n_load): run.read(values)[0] for run in runs}
    side = plan.side
    along_loads, along_slews = {}, {}
    for pin in ("q", "q_n"):
        for figure in (0, 1):
            for edge in ("rise", "fall"):
                rows = [[read[(slew, load, side) if pin == "q" else (slew, side, load)][(pin, edge)][figure]
                         for load in plan.loads] for slew in plan.slews]
                for rank, load in enumerate(bend_points(plan.loads, rows, True)):
                    along_loads[load] = min(along_loads.get(load, rank), rank)
                for rank, slew in enumerate(bend_points(plan.slews, rows, False)):
                    along_slews[slew] = min(along_slews.get(slew, rank), rank)
    pick = lambda found: sorted(sorted(found, key=lambda x: (found[x], x))[:BEND_POINTS])
    return pick(along_loads), pick(along_slews)


# Liberty text

HEADER = """\
/* {cell} at {corner} ({process}, {vdd:.2f} V, {temperature:g} C)
 * Generated by lullclock characterise from the netlist that signoff extract writes,
 * with rc parasitics. Don't edit: make views writes it again.
 *
 * Inputs are straight ramps. Slews are 20% to 80% times and delays run from 50% to 50%.
 * Each output's delay, slew and power tables hold the other output at {side:g} pF.
 * Q_N is driven from Q, so its delays grow with Q's load beyond that.
 * Setup and hold are the least offsets of D's 50% point before or after CLK's at
 * which Q is right within {level:.0%} of VDD and clock-to-Q is within {pushout:.0%} of its
 * value with D moved long before or after, with Q and Q_N at {side:g} pF.
 * Minimum pulse widths are the least CLK high and low widths, 50% to 50%, at which
 * both data values are captured by the same rule, with Q at its max_capacitance.
 * Internal energy is the supplies' energy less leakage and half the loads' CV2 on
 * each edge. Q's and Q_N's arcs each carry half the capture at {side:g} pF and what
 * their own load adds.
 * CLK carries the edges that leave Q as it is. Leakage comes from operating points
 * with the stored state set, at gmin {gmin:g} S.
 */
"""


def library_text(cell, area, figures):
    """One corner's Liberty library with the flip-flop"""
    corner, plan = figures.corner, figures.plan
    name = f"lullclock__{corner.label}"
    where = f"{cell} at {corner.name}"
    slews, loads, constraint = plan.slews, plan.loads, plan.constraint_slews
    n, m, k = len(slews), len(loads), len(constraint)
    vdd = f"{corner.vdd:.2f}"
    lines = HEADER.format(cell=cell, corner=corner.name, process=corner.process, vdd=corner.vdd,
                          temperature=corner.temperature, side=plan.side, level=LEVEL, pushout=PUSHOUT,
                          gmin=LEAKAGE_GMIN).splitlines()
    lines += [f'library ("{name}") {{', '  technology ("cmos");', '  delay_model : "table_lookup";',
              '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
              '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
              '  capacitive_load_unit (1, "pf");']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLD * 100:g};",
                  f"  output_threshold_pct_{edge} : {THRESHOLD * 100:g};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_voltage : {vdd};",
              f"  nom_temperature : {corner.temperature:g};", f'  default_operating_conditions : "{corner.label}";',
              f'  operating_conditions ("{corner.label}") {{', "    process : 1;", f"    voltage : {vdd};",
              f"    temperature : {corner.temperature:g};", "  }"]

    # Table templates
    delay = ("input_net_transition", "total_output_net_capacitance")
    power = ("input_transition_time", "total_output_net_capacitance")
    constrained = ("related_pin_transition", "constrained_pin_transition")
    lines += template("lu_table_template", f"delay_{n}_{m}", delay, (n, m))
    lines += template("lu_table_template", f"constraint_{k}_{k}", constrained, (k, k))
    lines += template("lu_table_template", f"pulse_{k}", constrained[:1], (k,))
    lines += template("power_lut_template", f"power_{n}_{m}", power, (n, m))
    lines += template("power_lut_template", f"power_{n}", power[:1], (n,))

    # Cell, supplies, state and leakage
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    lines += [f'  cell ("{cell}") {{', f"    area : {liberty.figure(area)};",
              f"    cell_leakage_power : {liberty.figure(liberty.checked('leakage', mean, where))};"]
    for state in STATES:
        value = liberty.checked("leakage", figures.leakage[state], f"{where} {when(*state)}")
        lines += ["    leakage_power () {", f"      value : {liberty.figure(value)};",
                  f'      when : "{when(*state)}";', "    }"]
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                            ("VPWR", "primary_power", "VPB")):
        lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pin}";']
        lines += [f'      related_bias_pin : "{bias}";'] if bias else ['      physical_connection : "device_layer";']
        lines.append("    }")
    lines += ['    ff ("IQ", "IQ_N") {', '      clocked_on : "CLK";', '      next_state : "D";', "    }"]

    # CLK
    lines += ['    pin ("CLK") {', '      direction : "input";', '      clock : "true";',
              *capacitance_lines(figures.capacitance["CLK"], f"{where} CLK"),
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    for condition, (rise, fall) in figures.clock_power.items():
        lines += ["      internal_power () {", f'        when : "{condition}";',
                  *liberty.table_lines("rise_power", f"power_{n}", "energy", slews, rise,
                                       f"{where} CLK power", "        "),
                  *liberty.table_lines("fall_power", f"power_{n}", "energy", slews, fall,
                                       f"{where} CLK power", "        "), "      }"]
    lines += ["      timing () {", '        related_pin : "CLK";', '        related_output_pin : "Q";',
              '        timing_type : "min_pulse_width";',
              *liberty.table_lines("rise_constraint", f"pulse_{k}", "pulse", constraint, figures.pulse["high"],
                                   f"{where} CLK high pulse", "        "),
              *liberty.table_lines("fall_constraint", f"pulse_{k}", "pulse", constraint, figures.pulse["low"],
                                   f"{where} CLK low pulse", "        "), "      }", "    }"]

    # D
    lines += ['    pin ("D") {', '      direction : "input";',
              *capacitance_lines(figures.capacitance["D"], f"{where} D"),
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
              "      internal_power () {",
              *liberty.table_lines("rise_power", f"power_{n}", "energy", slews, figures.data_power[0],
                                   f"{where} D power", "        "),
              *liberty.table_lines("fall_power", f"power_{n}", "energy", slews, figures.data_power[1],
                                   f"{where} D power", "        "), "      }"]
    for kind, found in (("setup_rising", figures.setup), ("hold_rising", figures.hold)):
        lines += ["      timing () {", '        related_pin : "CLK";', f'        timing_type : "{kind}";']
        for edge in ("rise", "fall"):
            lines += liberty.table_lines(f"{edge}_constraint", f"constraint_{k}_{k}", "constraint", constraint,
                                         found[edge], f"{where} {kind} {edge}", "        ", constraint)
        lines.append("      }")
    lines.append("    }")

    # Q and Q_N
    for pin, function in (("Q", "IQ"), ("Q_N", "IQ_N")):
        key = pin.lower()
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{function}";',
                  f"      max_capacitance : {liberty.figure(liberty.checked('capacitance', plan.largest, where))};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  "      internal_power () {", '        related_pin : "CLK";']
        for edge in ("rise", "fall"):
            lines += liberty.table_lines(f"{edge}_power", f"power_{n}_{m}", "energy", slews,
                                         figures.tables[(key, "power", edge)], f"{where} {pin} power", "        ",
                                         loads)
        lines += ["      }", "      timing () {", '        related_pin : "CLK";', '        timing_type : "rising_edge";',
                  '        timing_sense : "non_unate";']
        for group, figure, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                                    ("rise_transition", "slew", "rise"), ("fall_transition", "slew", "fall")):
            lines += liberty.table_lines(group, f"delay_{n}_{m}", figure, slews, figures.tables[(key, figure, edge)],
                                         f"{where} {pin} {group}", "        ", loads)
        lines += ["      }", "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def template(group, name, variables, sizes):
    """A table template whose index points are numbered"""
    lines = [f'  {group} ("{name}") {{']
    lines += [f'    variable_{axis} : "{variable}";' for axis, variable in enumerate(variables, 1)]
    lines += [f'    index_{axis} ("{", ".join(str(x + 1) for x in range(size))}");'
              for axis, size in enumerate(sizes, 1)]
    return lines + ["  }"]


def capacitance_lines(pair, where):
    rise, fall = (liberty.checked("capacitance", value, where) for value in pair)
    return [f"      capacitance : {liberty.figure((rise + fall) / 2)};",
            f"      rise_capacitance : {liberty.figure(rise)};", f"      fall_capacitance : {liberty.figure(fall)};"]


# Command

def characterise(cell, netlists, corners, root, jobs, work, log=print):
    """Figures of one cell at each corner"""
    benches = {corner.name: Bench(cell, netlists, corner) for corner in corners}
    plans = {corner.name: plan_for(corner, root) for corner in corners}

    # Pass one: leakage, the grid and the searches, each corner in as many sessions as jobs
    first, parts = [], {}
    for corner in corners:
        bench, plan = benches[corner.name], plans[corner.name]
        leakage = Leakage(bench)
        first.append(Session(corner.name, "leakage", leakage.deck(), [leakage.analysis()], 0.0))
        runs, captures = timings(bench, plan, plan.slews, plan.loads), searches(bench, plan)
        parts[corner.name] = (leakage, runs, captures)
        first += sessions(corner.name, bench, runs + captures, jobs, "grid")
    log(f"characterise: {cell}, {len(first)} sessions on {jobs} cores")
    values = run_sessions(first, jobs, work, log)

    # Pass two: loads and slews where a table bends sharply
    second = []
    for corner in corners:
        bench, plan = benches[corner.name], plans[corner.name]
        _, runs, _ = parts[corner.name]
        loads, slews = refine(plan, runs, values[corner.name])
        if loads or slews:
            log(f"characterise: {corner.name}: adds loads {', '.join(f'{x:.5g}' for x in loads) or 'none'} "
                f"and slews {', '.join(f'{x:.5g}' for x in slews) or 'none'} at sharp bends")
            plan.loads = sorted(plan.loads + loads)
            plan.slews = sorted(plan.slews + slews)
            extra = [run for run in timings(bench, plan, plan.slews, plan.loads)
                     if (run.slew, run.q_load, run.q_n_load) not in
                     {(known.slew, known.q_load, known.q_n_load) for known in runs}]
            runs += extra
            second += sessions(corner.name, bench, extra, jobs, "bends")
    if second:
        for corner, found in run_sessions(second, jobs, work, log).items():
            values[corner].update(found)

    found = {}
    for corner in corners:
        leakage, runs, captures = parts[corner.name]
        leak = leakage.read(values[corner.name])
        found[corner.name] = assemble(corner, plans[corner.name], runs, values[corner.name], leak, captures)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lullclock characterise", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--netlist", action="append", required=True, help="extracted netlist with the cell")
    parser.add_argument("--limits", default="signoff/lullclock.limits.toml", help="specification with the corners")
    parser.add_argument("--corner", action="append", help="corner name; repeat; default every corner")
    parser.add_argument("--lef", required=True, help="LEF with the cell's SIZE, for its area")
    parser.add_argument("--out", default="build/views/lib", help="folder for the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="run folder")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice sessions at once, one thread each")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        known = read_corners(args.limits)
        names = args.corner or list(known)
        missing = [name for name in names if name not in known]
        if missing:
            raise CharacterisationError(f"{args.limits} has no corner {', '.join(missing)}")
        corners = [known[name] for name in names]
        area = lef_area([args.lef], args.cell)
        found = characterise(args.cell, args.netlist, corners, pdk_root(), args.jobs, args.work)
        texts = {corner.name: library_text(args.cell, area, found[corner.name]) for corner in corners}
    except (SimulationError, SpiceError, liberty.LibertyError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # Write only once every corner is done
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / f"lullclock__{corner.label}.lib"
        path.write_text(texts[corner.name])
        print(f"characterise: wrote {path}")
    print(f"characterise: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
