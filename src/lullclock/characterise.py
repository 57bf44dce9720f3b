"""Liberty characterisation of the flip-flop, the inverters and the buffers"""

import argparse
import functools
import heapq
import itertools
import math
import os
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .deck import KIT, close_block, models, number, open_block, pdk_root
from .ngspice import Analysis, SimulationError, begin, end, simulate
from .spice import SpiceError, read_subcircuits, read_text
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

# Time after an input edge for the cell to settle, in s, before a bench reads it. A gate has no
# internal state to settle, so its windows are shorter
SETTLE = 3e-9
SETTLE_PER_PF = 60e-9
GATE_SETTLE = 1e-9

# Searches: fixed halvings over windows that grow with the slews
SEARCH_STEPS = 14
SEARCH_MARGIN = (0.5e-9, 1.0e-9)  # beyond the ramps, below and above
PULSE_FLOOR = 1e-12

# Setup and hold captures follow an ordinary clock cycle: a first edge writes the other bit, CLK
# stays high, then low before the captured edge. Start none from the operating point, whose DC
# levels in the sensing stage slow the long-setup reference. Slow ramps stretch both phases
CYCLE_HIGH = 5e-9
CYCLE_LOW = 10e-9

# Keep a hold capture's two D ramps apart by at least this much
RAMP_GAP = 10e-12

# Leakage is solved at this gmin: the default 1e-12 S across every junction is several times the cell's own leakage
LEAKAGE_GMIN = 1e-15

# Time step limits, and how long before a window's end its levels are read, in s. A timing
# run's step grows with the load it times: at 50 ps Q_N's 39 ps fall read 55 to 66 ps
MAX_STEP = 50e-12
TIMING_STEP = 5e-12
TIMING_STEP_PER_PF = 0.5e-9

# Read the push-out at a finer step: clock-to-Q moves little with the offset near the setup, so
# its error moves the setup several times as far
CAPTURE_STEP = 10e-12

# A gate's step grows with its load only. Its 0.5 fF edges last about 10 ps, and at a 5 ps step
# inv_1's falling transition read 0.8 ps long. A buffer sharpens a slow input, so a step that
# grew by 1% of the input slew read buf_1's 0.5 fF transition 14 ps long at 5 ns
GATE_STEP = 1e-12
GATE_STEP_PER_PF = 0.5e-9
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


@functools.lru_cache(maxsize=4)
def read_kit(path):
    """The kit's Liberty file, read once, since each corner's takes about 3 s"""
    return liberty.read(path)


# Indices

def kit_indices(path):
    """CLK slews and Q loads of the kit's delay tables, and its constraint slews, in ns and pF"""
    cell = read_kit(path).one("cell", KIT_CELL)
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

    def __init__(self, cell, netlists, corner, header=None, fixture=(), ports=PORTS):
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
        if sorted(self.subcircuit.ports) != sorted(ports):
            raise SpiceError(f"{cell} has ports {' '.join(self.subcircuit.ports)}; "
                             f"the characteriser drives {' '.join(ports)}")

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

    @property
    def clocked(self):
        """Setup and hold captures follow an ordinary clock cycle"""
        return self.kind in ("setup", "hold")

    @property
    def step(self):
        return CAPTURE_STEP if self.clocked else MAX_STEP

    @property
    def spread(self):
        """Half the two ramps, the least offset at which the D and CLK ramps do not overlap"""
        return (self.clock_ramp + self.data_ramp) / 2

    def window(self):
        """Offsets or widths searched, in s"""
        if self.clocked:
            return -self.spread - SEARCH_MARGIN[0], self.spread + SEARCH_MARGIN[1]
        return PULSE_FLOOR, self.clock_ramp + settle(self.load)

    @property
    def low_phase(self):
        """CLK low before the captured edge

        Stretch it where hold's D, arriving halfway through, would still be on its
        ramp when the earliest return that the window tries begins. That also starts
        every D move after CLK has fallen.
        """
        return max(CYCLE_LOW, 2 * (self.data_ramp + self.spread + SEARCH_MARGIN[0] + RAMP_GAP))

    @property
    def arrival(self):
        """Lead of D's move before the captured edge: halfway through the low phase, as in the timing runs

        Setup's long-setup reference moves D here, and hold's D takes the captured bit here.
        """
        return self.low_phase / 2

    def reference(self):
        """Offset or width of the capture whose clock-to-Q sets the limit, in s"""
        return self.arrival if self.kind == "setup" else self.window()[1]

    def cycle(self):
        """Middles of the first CLK edge, its falling edge and the captured edge, in s"""
        first = FIRST_ACTION + self.clock_ramp / 2
        fall = first + max(CYCLE_HIGH, self.clock_ramp + settle(self.load))
        return first, fall, fall + self.low_phase

    def times(self):
        """Middle of the capturing CLK edge, and the stop time, in s"""
        _, high = self.window()
        clock, data = self.clock_ramp, self.data_ramp
        if self.clocked:
            _, _, edge = self.cycle()
            return edge, edge + max(high, 0.0) + data + settle(self.load)
        first = FIRST_ACTION + clock
        if self.kind == "high":
            return first, first + high + clock + settle(self.load)
        edge = first + clock + settle(self.load) + high
        return edge, edge + clock + settle(self.load)

    def source_lines(self, vdd):
        """Control lines that set CLK and D for a capture at the offset or width held in x"""
        clock, data = number(self.clock_ramp), number(self.data_ramp)
        if self.clocked:
            first, fall, edge = self.cycle()
            half = self.clock_ramp / 2
            cycle = pwl([(0, 0), (first - half, 0), (first + half, vdd), (fall - half, vdd), (fall + half, 0),
                         (edge - half, 0), (edge + half, vdd)])
            other, now = number(vdd * (1 - self.bit)), number(vdd * self.bit)
            if self.kind == "setup":
                return [f"let a = {number(edge)} - x - {data} / 2", f"let b = a + {data}",
                        f"alter @vclk[pwl] = [ {cycle} ]",
                        f"alter @vd[pwl] = [ 0 {other} $&a {other} $&b {now} ]"]

            # Hold: D takes the captured bit halfway through the low phase and leaves it x after the edge
            arrive = edge - self.arrival - self.data_ramp / 2
            return [f"let a = {number(edge)} + x - {data} / 2", f"let b = a + {data}",
                    f"alter @vclk[pwl] = [ {cycle} ]",
                    f"alter @vd[pwl] = [ 0 {other} {number(arrive)} {other} {number(arrive + self.data_ramp)} {now} "
                    f"$&a {now} $&b {other} ]"]

        # Narrow pulses become triangles with the same slopes and 50% width
        edge, _ = self.times()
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
                 tran(stop, search.step), *open_block(name), f"let {name}_offset = $x", f"print {name}_offset",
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
        """Control lines of the reference capture, whose clock-to-Q sets $limit"""
        prefix = self.search.name
        edge, _ = self.search.times()
        return [f"set x = {number(self.search.reference())}", *self.capture(f"{prefix}_reference", False),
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
        return Run(analyses, lines, self.cost(len(analyses)))

    def cost(self, count):
        _, stop = self.search.times()
        return stop * MAX_STEP / self.search.step * count

    def sweep(self, offsets):
        """A reference capture, then one capture at each offset or width in s, with no halving"""
        prefix = self.search.name
        lines = ["", f"* {self.search.kind} sweep {prefix}", *self.reference()]
        analyses = [self.analysis(f"{prefix}_reference", False)]
        for index, offset in enumerate(offsets):
            name = f"{prefix}_sweep_{index}"
            lines += [f"set x = {number(offset)}", *self.capture(name, True), "destroy all"]
            analyses.append(self.analysis(name))
        return Run(analyses, lines, self.cost(len(analyses)))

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


class Cores:
    """At most COUNT sessions at once across runs that go side by side, a lower rank first"""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    def rank(self, rank):
        return Turn(self, rank)


class Turn:
    """Hold one of the cores for a session of one rank. Sessions of one rank wait in turn"""

    def __init__(self, cores, rank):
        self.cores, self.rank = cores, rank

    def __enter__(self):
        cores = self.cores
        with cores.condition:
            ticket = (self.rank, next(cores.order))
            heapq.heappush(cores.waiting, ticket)
            cores.condition.wait_for(lambda: cores.free > 0 and cores.waiting[0] == ticket)
            heapq.heappop(cores.waiting)
            cores.free -= 1
            cores.condition.notify_all()

    def __exit__(self, *error):
        with self.cores.condition:
            self.cores.free += 1
            self.cores.condition.notify_all()


def run_sessions(found, jobs, work, log=print, limit=None):
    """Run sessions, JOBS at once and the longest first; return each corner's printed measures

    LIMIT, a Turn of shared Cores, bounds the sessions at once across several calls that run together.
    """
    values = {}

    def one(session):
        with limit or nullcontext():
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


def sharp_bends(plan, tables):
    """Loads and slews to add where any of TABLES, rows over the plan's slews and loads, bends sharply"""
    along_loads, along_slews = {}, {}
    for rows in tables:
        for rank, load in enumerate(bend_points(plan.loads, rows, True)):
            along_loads[load] = min(along_loads.get(load, rank), rank)
        for rank, slew in enumerate(bend_points(plan.slews, rows, False)):
            along_slews[slew] = min(along_slews.get(slew, rank), rank)
    pick = lambda found: sorted(sorted(found, key=lambda x: (found[x], x))[:BEND_POINTS])
    return pick(along_loads), pick(along_slews)


def refine(plan, runs, values):
    """Loads and slews to add where any delay or slew table bends sharply"""
    read = {(run.slew, run.q_load, run.q_n_load): run.read(values)[0] for run in runs}
    side = plan.side
    tables = [[[read[(slew, load, side) if pin == "q" else (slew, side, load)][(pin, edge)][figure]
                for load in plan.loads] for slew in plan.slews]
              for pin in ("q", "q_n") for figure in (0, 1) for edge in ("rise", "fall")]
    return sharp_bends(plan, tables)


# Gates: inverters and buffers with one input and one output

@dataclass(frozen=True)
class Gate:
    """Pins, function and timing sense of a single-input cell"""

    input: str
    output: str
    function: str
    sense: str

    @property
    def inverting(self):
        return self.sense == "negative_unate"

    @property
    def ports(self):
        return (self.input, "VGND", "VNB", "VPB", "VPWR", self.output)

    def level(self, bit):
        """The output's level, 0 or 1, with the input at BIT"""
        return 1 - bit if self.inverting else bit


# The kit's pin names and function strings, so that a kit cell and its counterpart can be swapped
GATES = {
    "inv": Gate("A", "Y", "(!A)", "negative_unate"),
    "buf": Gate("A", "X", "(A)", "positive_unate"),
    "clkbuf": Gate("A", "X", "(A)", "positive_unate"),
}

# The input's two edges, in the order a grid drives them
EDGES = ("rise", "fall")

# Probe loads, as shares of the kit counterpart's max_capacitance, that bracket the cell's own
PROBE_SHARES = (0.25, 0.5, 1.0, 2.0, 4.0)


def cell_kind(cell):
    """The kind of a lullclock cell, saff or one of GATES, and its kit counterpart"""
    match = re.fullmatch(r"lullclock__([a-z]+)_(\d+)", cell)
    if not match or (match.group(1) != "saff" and match.group(1) not in GATES):
        raise CharacterisationError(f"{cell}: the characteriser knows lullclock__saff_1 and "
                                    f"lullclock__{{{','.join(GATES)}}}_N, not this cell")
    if match.group(1) == "saff":
        return "saff", KIT_CELL
    return match.group(1), f"{KIT}__{match.group(1)}_{match.group(2)}"


def gate_kit_indices(path, kit_cell, gate):
    """The kit counterpart's input slews and loads, its max_capacitance and its input's max_transition"""
    cell = read_kit(path).one("cell", kit_cell)
    pin = cell.one("pin", gate.output)
    (slews, loads), _ = liberty.table(pin.one("timing").one("cell_rise"))
    return slews, loads, pin.number("max_capacitance"), cell.one("pin", gate.input).number("max_transition")


def load_at_slew(loads, rise, fall, target):
    """The load at which the slower output transition reaches TARGET, linear between bracketing loads

    LOADS ascend, and RISE and FALL are the transitions at each. A slower edge
    that does not grow with the load, or a TARGET outside the probed range, is refused.
    """
    slower = [max(pair) for pair in zip(rise, fall)]
    if any(b <= a for a, b in zip(loads, loads[1:])) or any(b <= a for a, b in zip(slower, slower[1:])):
        raise CharacterisationError(f"probe: the slower transition {slower} ns does not grow with the "
                                    f"load {loads} pF")
    if slower[0] > target:
        raise CharacterisationError(f"probe: the slower transition is {slower[0]:.4g} ns at {loads[0]:.4g} pF, "
                                    f"the smallest probe load, already past {target:g} ns")
    if slower[-1] < target:
        raise CharacterisationError(f"probe: the slower transition is {slower[-1]:.4g} ns at {loads[-1]:.4g} pF, "
                                    f"the largest probe load, short of {target:g} ns")
    for (a, sa), (b, sb) in zip(zip(loads, slower), zip(loads[1:], slower[1:])):
        if sa <= target <= sb:
            return a + (b - a) * (target - sa) / (sb - sa)


class GateBench(Bench):
    """One inverter or buffer driven by an ideal ramp, with its own supply and load capacitor"""

    def __init__(self, cell, netlists, corner, header=None, fixture=()):
        kind, self.kit_cell = cell_kind(cell)
        if kind not in GATES:
            raise CharacterisationError(f"{cell} is not an inverter or a buffer")
        self.gate = GATES[kind]
        super().__init__(cell, netlists, corner, header, fixture, ports=self.gate.ports)

    def copy(self, name, level):
        """A copy's input source at LEVEL, its supply and its instance, on nodes named after NAME"""
        gate = self.gate
        nodes = {gate.input: f"a_{name}", "VGND": "0", "VNB": "0", "VPB": f"p_{name}", "VPWR": f"p_{name}",
                 gate.output: f"y_{name}"}
        return [f"va_{name} a_{name} 0 {level}", f"vp_{name} p_{name} 0 {number(self.vdd)}",
                f"x{name} " + " ".join(nodes[port] for port in self.subcircuit.ports) + f" {self.cell}"]

    def text(self, title, circuit, control):
        lines = self.prologue(title) + [OPTIONS, *circuit]
        if self.fixture:
            lines += ["", "* fixture", *self.fixture]
        lines += ["", ".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def deck(self, title, runs):
        """One session: the gate, then each run's control lines in turn"""
        circuit = ["", "* supply, input and load", *self.copy("dut", "pwl(0 0 1 0)"), "c_dut y_dut 0 1f"]
        control = ["save v(y_dut) i(vp_dut) i(va_dut)"] + [line for run in runs for line in run.lines]
        return self.text(title, circuit, control)


def gate_settle(load):
    """Time after an input ramp for a gate's output to settle, in s"""
    return GATE_SETTLE + SETTLE_PER_PF * load


class Point:
    """A gate's input rising and then falling at one slew, with one load on its output"""

    def __init__(self, bench, slew, load, tag):
        self.bench, self.slew, self.load = bench, slew, load
        self.name = f"{tag}_{id_slew(slew)}_{id_load(load)}"
        self.phase = ramp(slew * 1e-9) + gate_settle(load)
        self.step = GATE_STEP + GATE_STEP_PER_PF * load

    def start(self, edge):
        return FIRST_ACTION + EDGES.index(edge) * self.phase

    def middle(self, edge):
        return self.start(edge) + ramp(self.slew * 1e-9) / 2

    @property
    def stop(self):
        return FIRST_ACTION + len(EDGES) * self.phase

    def output_up(self, edge):
        """Whether the output rises on this input edge"""
        return (edge == "rise") != self.bench.gate.inverting

    def measures(self):
        return [f"{self.name}_{edge}_{part}" for edge in EDGES
                for part in ("low", "mid", "high", "energy", "input", "out")]

    def run(self):
        vdd = self.bench.vdd
        wave = Edges(0.0)
        for edge in EDGES:
            wave.to(self.middle(edge), self.slew * 1e-9, vdd if edge == "rise" else 0.0)
        lines = ["", f"* input slew {self.slew:g} ns, load {self.load:g} pF", f"alter @va_dut[pwl] = [ {wave.text()} ]",
                 f"alter c_dut = {number(self.load * 1e-12)}", tran(self.stop, self.step), *open_block(self.name)]
        for edge in EDGES:
            start, stop = self.start(edge), self.start(edge) + self.phase
            window = f"from={number(start)} to={number(stop)}"
            direction = "rise" if self.output_up(edge) else "fall"
            for level, share in (("low", SLEW_LOW), ("mid", THRESHOLD), ("high", SLEW_HIGH)):
                lines.append(f"meas tran {self.name}_{edge}_{level} when v(y_dut)={number(share * vdd)} "
                             f"{direction}=LAST {window}")
            lines += [f"meas tran {self.name}_{edge}_energy integ i(vp_dut) {window}",
                      f"meas tran {self.name}_{edge}_input integ i(va_dut) {window}",
                      f"meas tran {self.name}_{edge}_out find v(y_dut) at={number(stop - READ_BEFORE)}"]
        lines += close_block(self.name) + ["destroy all"]
        return Run([Analysis(self.name, self.stop, tuple(self.measures()))], lines, self.stop / self.step)

    def read(self, values):
        """Delay and transition in ns by output edge, energy in pJ and input charge in C by input edge"""
        vdd, gate = self.bench.vdd, self.bench.gate
        times, energy, charge = {}, {}, {}
        for edge in EDGES:
            up = self.output_up(edge)
            level = gate.level(int(edge == "rise"))
            volts = values[f"{self.name}_{edge}_out"]
            if abs(volts - level * vdd) > 0.02 * vdd:
                raise CharacterisationError(f"{self.name}: {gate.output} = {volts:.3f} V at the end of the input's "
                                            f"{edge}, not {level * vdd:.3g} V; the cell failed or did not settle")
            low, mid, high = (values[f"{self.name}_{edge}_{part}"] for part in ("low", "mid", "high"))
            if not (low < mid < high if up else high < mid < low):
                raise CharacterisationError(f"{self.name}: {gate.output} crossings out of order at the input's {edge}")
            times["rise" if up else "fall"] = ((mid - self.middle(edge)) * 1e9, abs(high - low) * 1e9)
            energy[edge] = -vdd * values[f"{self.name}_{edge}_energy"] * 1e12
            charge[edge] = values[f"{self.name}_{edge}_input"]
        return times, energy, charge


def gate_state(level):
    return f"leak_{level}"


def when_input(gate, level):
    return gate.input if level else f"!{gate.input}"


class GateLeakage:
    """Both input levels as their own copy of the gate, solved in one operating point"""

    def __init__(self, bench):
        self.bench = bench

    def deck(self):
        bench, vdd = self.bench, self.bench.vdd
        circuit = [f".option gmin={number(LEAKAGE_GMIN)}"]
        for level in (0, 1):
            circuit += ["", f"* {when_input(bench.gate, level)}", *bench.copy(gate_state(level), number(level * vdd))]
        control = ["op", f'echo "{begin("leakage")}"']
        for level in (0, 1):
            name = gate_state(level)
            control += [f"let {name}_power = -({number(vdd)} * i(vp_{name}) + {number(level * vdd)} * i(va_{name}))",
                        f"print {name}_power", f"let {name}_out = v(y_{name})", f"print {name}_out"]
        control.append(f'echo "{end("leakage")}"')
        return bench.text("leakage", circuit, control)

    def analysis(self):
        return Analysis("leakage", 0.0, tuple(f"{gate_state(level)}_{part}" for level in (0, 1)
                                              for part in ("power", "out")), timed=False)

    def read(self, values):
        """Leakage at each input level in nW, refusing an output off its level"""
        vdd, gate = self.bench.vdd, self.bench.gate
        found = {}
        for level in (0, 1):
            name = gate_state(level)
            volts = values[f"{name}_out"]
            if not level_right(gate.level(level), volts, vdd):
                raise CharacterisationError(f"leakage {when_input(gate, level)}: {gate.output} = {volts:.3f} V, "
                                            f"off its level {gate.level(level) * vdd:.3g} V")
            found[level] = values[f"{name}_power"] * 1e9
        return found


@dataclass
class GateFigures:
    """A gate's measured figures at one corner, in ns, pF, pJ and nW"""

    corner: Corner
    gate: Gate
    plan: Plan
    tables: dict  # (figure, output edge) to rows over slews and loads
    capacitance: tuple  # (rise, fall)
    leakage: dict  # input level to nW
    limit: float  # the input's max_transition, which sets max_capacitance


def gate_refine(plan, read):
    """Loads and slews to add where a gate's delay or transition table bends sharply"""
    tables = [[[read[(slew, load)][edge][figure] for load in plan.loads] for slew in plan.slews]
              for figure in (0, 1) for edge in ("rise", "fall")]
    return sharp_bends(plan, tables)


def gate_assemble(bench, plan, points, values, leakage, limit):
    """Turn a gate's printed measures at one corner into tables"""
    vdd = bench.vdd
    read = {(point.slew, point.load): (point, *point.read(values)) for point in points}
    tables = {(figure, edge): [[0.0] * len(plan.loads) for _ in plan.slews]
              for figure in ("delay", "slew", "power") for edge in ("rise", "fall")}
    for i, slew in enumerate(plan.slews):
        for j, load in enumerate(plan.loads):
            point, times, energy, _ = read[(slew, load)]
            for edge in EDGES:
                # Name each figure by the output's edge, since an inverter's output rises as its input falls
                output = "rise" if point.output_up(edge) else "fall"
                delay, transition = times[output]
                tables[("delay", output)][i][j] = delay
                tables[("slew", output)][i][j] = transition
                leak = leakage[int(edge == "rise")] * 1e-9 * point.phase * 1e12
                tables[("power", output)][i][j] = energy[edge] - leak - 0.5 * load * vdd ** 2

    # Input capacitance from the runs at the smallest load, over every slew
    charges = [read[(slew, plan.side)][3] for slew in plan.slews]
    rise = sum(-charge["rise"] for charge in charges) / len(charges) / vdd * 1e12
    fall = sum(charge["fall"] for charge in charges) / len(charges) / vdd * 1e12
    return GateFigures(bench.corner, bench.gate, plan, tables, (rise, fall), leakage, limit)


def characterise_gate(cell, netlists, corners, root, jobs, work, log=print, limit=None):
    """Figures of one inverter or buffer at each corner"""
    benches = {corner.name: GateBench(cell, netlists, corner) for corner in corners}
    folder = Path(work) / cell
    values = {corner.name: {} for corner in corners}

    def note(text):
        log(text.replace("characterise: ", f"characterise: {cell} ", 1))

    def run(found):
        for corner, printed in run_sessions(found, jobs, folder, note, limit).items():
            values[corner].update(printed)

    # Pass one: leakage, and the probe that sets max_capacitance
    kits, probes, leakages, first = {}, {}, {}, []
    for corner in corners:
        bench = benches[corner.name]
        kits[corner.name] = gate_kit_indices(kit_library(root, corner), bench.kit_cell, bench.gate)
        _, _, kit_largest, limit_slew = kits[corner.name]
        probes[corner.name] = [Point(bench, limit_slew, kit_largest * share, "probe") for share in PROBE_SHARES]
        leakages[corner.name] = GateLeakage(bench)
        first += sessions(corner.name, bench, probes[corner.name], 1, "probe")
        first.append(Session(corner.name, "leakage", leakages[corner.name].deck(),
                             [leakages[corner.name].analysis()], 0.0))
    log(f"characterise: {cell}, {len(first)} sessions for leakage and max_capacitance on {jobs} cores")
    run(first)

    # Pass two: the grid up to max_capacitance
    plans, points, second = {}, {}, []
    for corner in corners:
        bench = benches[corner.name]
        slews, kit_loads, _, limit_slew = kits[corner.name]
        probed = [point.read(values[corner.name])[0] for point in probes[corner.name]]
        largest = load_at_slew([point.load for point in probes[corner.name]], [times["rise"][1] for times in probed],
                               [times["fall"][1] for times in probed], limit_slew)
        plan = plans[corner.name] = Plan(list(slews), load_index(kit_loads, end=largest), [])
        log(f"characterise: {cell} at {corner.name}: max_capacitance {largest:.5g} pF")
        points[corner.name] = [Point(bench, slew, load, "grid") for slew in plan.slews for load in plan.loads]
        second += sessions(corner.name, bench, points[corner.name], jobs, "grid")
    run(second)

    # Pass three: loads and slews where a table bends sharply
    third = []
    for corner in corners:
        bench, plan = benches[corner.name], plans[corner.name]
        read = {(point.slew, point.load): point.read(values[corner.name])[0] for point in points[corner.name]}
        loads, slews = gate_refine(plan, read)
        if not (loads or slews):
            continue
        log(f"characterise: {cell} at {corner.name}: adds loads {', '.join(f'{x:.5g}' for x in loads) or 'none'} "
            f"and slews {', '.join(f'{x:.5g}' for x in slews) or 'none'} at sharp bends")
        plan.loads, plan.slews = sorted(plan.loads + loads), sorted(plan.slews + slews)
        extra = [Point(bench, slew, load, "bends") for slew in plan.slews for load in plan.loads
                 if (slew, load) not in read]
        points[corner.name] += extra
        third += sessions(corner.name, bench, extra, jobs, "bends")
    if third:
        run(third)

    # Tables of each corner
    figures = {}
    for corner in corners:
        leakage = leakages[corner.name].read(values[corner.name])
        figures[corner.name] = gate_assemble(benches[corner.name], plans[corner.name], points[corner.name],
                                             values[corner.name], leakage, kits[corner.name][3])
    return figures


# Liberty text

HEADER = """\
/* {cells} at {corner} ({process}, {vdd:.2f} V, {temperature:g} C)
 * Generated by lullclock characterise from the netlists that signoff extract writes,
 * with rc parasitics. Don't edit: make views writes it again.
 *
 * Inputs are straight ramps. Slews are 20% to 80% times and delays run from 50% to 50%.
 * Internal energy is the supplies' energy less leakage and half the loads' CV2 on
 * each edge. Leakage comes from operating points at gmin {gmin:g} S.
"""

FLIP_FLOP_NOTES = """\
 *
 * {cell}:
 * Each output's delay, slew and power tables hold the other output at {side:g} pF.
 * Q_N is driven from Q, so its delays grow with Q's load beyond that.
 * Setup and hold are the least offsets of D's 50% point before or after CLK's at
 * which Q is right within {level:.0%} of VDD and clock-to-Q is within {pushout:.0%} of its
 * value with D moved long before or after, with Q and Q_N at {side:g} pF.
 * Minimum pulse widths are the least CLK high and low widths, 50% to 50%, at which
 * both data values are captured by the same rule, with Q at its max_capacitance.
 * Q's and Q_N's arcs each carry half the capture at {side:g} pF and what
 * their own load adds.
 * CLK carries the edges that leave Q as it is. Leakage is taken with the stored state set.
"""

GATE_NOTES = """\
 *
 * {cells}:
 * max_capacitance is the load at which the slower output transition, with a {limit:g} ns
 * input, reaches {limit:g} ns, the max_transition of the kit's inputs, as in the kit's hd
 * cells. The tables end at it. Input capacitance is the input's charge over the swing
 * with the output at {side:g} pF, the mean over the slews.
"""


def library_text(corner, cells):
    """One corner's Liberty library with each cell of CELLS, given as its name, area and figures there"""
    name = f"lullclock__{corner.label}"
    vdd = f"{corner.vdd:.2f}"
    lines = HEADER.format(cells=", ".join(cell for cell, _, _ in cells), corner=corner.name,
                          process=corner.process, vdd=corner.vdd, temperature=corner.temperature,
                          gmin=LEAKAGE_GMIN).splitlines()
    gates = [(cell, figures) for cell, _, figures in cells if isinstance(figures, GateFigures)]
    for cell, _, figures in cells:
        if isinstance(figures, Figures):
            lines += FLIP_FLOP_NOTES.format(cell=cell, side=figures.plan.side, level=LEVEL,
                                            pushout=PUSHOUT).splitlines()
    for limit in sorted({figures.limit for _, figures in gates}):
        same = [(cell, figures) for cell, figures in gates if figures.limit == limit]
        lines += GATE_NOTES.format(cells=", ".join(cell for cell, _ in same), limit=limit,
                                   side=same[0][1].plan.side).splitlines()
    lines.append(" */")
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

    # Table templates, each once
    groups, written = [], set()
    for cell, area, figures in cells:
        kind = flip_flop_group if isinstance(figures, Figures) else gate_group
        templates, group = kind(cell, area, figures)
        for found in templates:
            if found[1] not in written:
                lines += template(*found)
                written.add(found[1])
        groups += group
    lines += groups + ["}"]
    return "\n".join(lines) + "\n"


DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def pg_pin_lines():
    lines = []
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                            ("VPWR", "primary_power", "VPB")):
        lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pin}";']
        lines += [f'      related_bias_pin : "{bias}";'] if bias else ['      physical_connection : "device_layer";']
        lines.append("    }")
    return lines


def flip_flop_group(cell, area, figures):
    """The flip-flop's table templates and cell group"""
    corner, plan = figures.corner, figures.plan
    where = f"{cell} at {corner.name}"
    slews, loads, constraint = plan.slews, plan.loads, plan.constraint_slews
    n, m, k = len(slews), len(loads), len(constraint)
    templates = [("lu_table_template", f"delay_{n}_{m}", DELAY_VARIABLES, (n, m)),
                 ("lu_table_template", f"constraint_{k}_{k}", CONSTRAINT_VARIABLES, (k, k)),
                 ("lu_table_template", f"pulse_{k}", CONSTRAINT_VARIABLES[:1], (k,)),
                 ("power_lut_template", f"power_{n}_{m}", POWER_VARIABLES, (n, m)),
                 ("power_lut_template", f"power_{n}", POWER_VARIABLES[:1], (n,))]

    # Cell, supplies, state and leakage
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    lines = [f'  cell ("{cell}") {{', f"    area : {liberty.figure(area)};",
             f"    cell_leakage_power : {liberty.figure(liberty.checked('leakage', mean, where))};"]
    for state in STATES:
        value = liberty.checked("leakage", figures.leakage[state], f"{where} {when(*state)}")
        lines += ["    leakage_power () {", f"      value : {liberty.figure(value)};",
                  f'      when : "{when(*state)}";', "    }"]
    lines += pg_pin_lines()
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
    return templates, lines + ["  }"]


def gate_group(cell, area, figures):
    """An inverter's or a buffer's table templates and cell group"""
    corner, plan, gate = figures.corner, figures.plan, figures.gate
    where = f"{cell} at {corner.name}"
    slews, loads = plan.slews, plan.loads
    n, m = len(slews), len(loads)
    templates = [("lu_table_template", f"delay_{n}_{m}", DELAY_VARIABLES, (n, m)),
                 ("power_lut_template", f"power_{n}_{m}", POWER_VARIABLES, (n, m))]

    # Cell, leakage and supplies
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    lines = [f'  cell ("{cell}") {{', f"    area : {liberty.figure(area)};",
             f"    cell_leakage_power : {liberty.figure(liberty.checked('leakage', mean, where))};"]
    for level in (0, 1):
        condition = when_input(gate, level)
        value = liberty.checked("leakage", figures.leakage[level], f"{where} {condition}")
        lines += ["    leakage_power () {", f"      value : {liberty.figure(value)};", f'      when : "{condition}";',
                  "    }"]
    lines += pg_pin_lines()

    # Input
    lines += [f'    pin ("{gate.input}") {{', '      direction : "input";',
              *capacitance_lines(figures.capacitance, f"{where} {gate.input}"),
              f"      max_transition : {liberty.figure(liberty.checked('slew', figures.limit, where))};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]

    # Output
    lines += [f'    pin ("{gate.output}") {{', '      direction : "output";', f'      function : "{gate.function}";',
              f"      max_capacitance : {liberty.figure(liberty.checked('load', plan.largest, where))};",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
              "      internal_power () {", f'        related_pin : "{gate.input}";']
    for edge in ("rise", "fall"):
        lines += liberty.table_lines(f"{edge}_power", f"power_{n}_{m}", "energy", slews,
                                     figures.tables[("power", edge)], f"{where} {gate.output} power", "        ",
                                     loads)
    lines += ["      }", "      timing () {", f'        related_pin : "{gate.input}";',
              f'        timing_sense : "{gate.sense}";', '        timing_type : "combinational";']
    for group, figure, edge, kind in (("cell_rise", "delay", "rise", "gate_delay"),
                                      ("cell_fall", "delay", "fall", "gate_delay"),
                                      ("rise_transition", "slew", "rise", "slew"),
                                      ("fall_transition", "slew", "fall", "slew")):
        lines += liberty.table_lines(group, f"delay_{n}_{m}", kind, slews, figures.tables[(figure, edge)],
                                     f"{where} {gate.output} {group}", "        ", loads)
    lines += ["      }", "    }", "  }"]
    return templates, lines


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

def characterise(cell, netlists, corners, root, jobs, work, log=print, limit=None):
    """Figures of the flip-flop at each corner"""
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
    values = run_sessions(first, jobs, work, log, limit)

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
        for corner, found in run_sessions(second, jobs, work, log, limit).items():
            values[corner].update(found)

    found = {}
    for corner in corners:
        leakage, runs, captures = parts[corner.name]
        leak = leakage.read(values[corner.name])
        found[corner.name] = assemble(corner, plans[corner.name], runs, values[corner.name], leak, captures)
    return found


def netlists_of(cell, netlists):
    """The one netlist among several that defines CELL"""
    found = [path for path in netlists if cell.lower() in read_subcircuits([path])]
    if len(found) != 1:
        raise SpiceError(f"{cell} is defined in {len(found)} of the netlists {', '.join(map(str, netlists))}, "
                         f"not one")
    return found


def snapshot(netlists, work):
    """Copies of the netlists in the run folder, so that every session reads the same text"""
    folder = Path(work) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for index, path in enumerate(netlists):
        copy = folder / f"{index}_{Path(path).name}"
        copy.write_text(read_text(path))
        copies.append(copy)
    return copies


def characterise_cells(cells, netlists, corners, root, jobs, work, log=print):
    """Figures of each cell at each corner, the cells side by side with at most JOBS sessions at once

    Read each netlist once, at the start, since a netlist written again while the sessions
    run would otherwise give a library of two layouts, or a session that finds no file.
    """
    cores = Cores(max(1, jobs))
    tasks = []
    copies = snapshot(netlists, work)

    # Read the kit's libraries before the threads start, or each thread reads its own copy
    for corner in corners:
        read_kit(kit_library(root, corner))

    # Run each cell in a thread of its own
    for cell in cells:
        kind, _ = cell_kind(cell)
        own = netlists_of(cell, copies)

        # Give the gates' short sessions the first free core. Each gate runs three passes in turn,
        # and behind the flip-flop's long sessions the last of them ended after the flip-flop
        if kind == "saff":
            tasks.append((cell, characterise, (cell, own, corners, root, jobs, work, log, cores.rank(1))))
        else:
            tasks.append((cell, characterise_gate, (cell, own, corners, root, jobs, work, log, cores.rank(0))))
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {cell: pool.submit(function, *arguments) for cell, function, arguments in tasks}
        return {cell: future.result() for cell, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lullclock characterise", description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells to write into each corner's library, in this order")
    parser.add_argument("--netlist", action="extend", nargs="+", required=True,
                        help="extracted netlists, one for each cell")
    parser.add_argument("--limits", default="signoff/lullclock.limits.toml", help="specification with the corners")
    parser.add_argument("--corner", action="append", help="corner name; repeat; default every corner")
    parser.add_argument("--lef", action="extend", nargs="+", required=True, help="LEF files with each cell's SIZE")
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
        if len(set(args.cells)) != len(args.cells):
            raise CharacterisationError(f"a cell is named twice in {' '.join(args.cells)}")
        corners = [known[name] for name in names]
        areas = {cell: lef_area(args.lef, cell) for cell in args.cells}
        found = characterise_cells(args.cells, args.netlist, corners, pdk_root(), args.jobs, args.work)
        texts = {corner.name: library_text(corner, [(cell, areas[cell], found[cell][corner.name])
                                                    for cell in args.cells]) for corner in corners}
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
