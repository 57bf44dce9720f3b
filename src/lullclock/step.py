"""Step bench of a flip-flop: energy per clock, clock-to-Q, setup and hold"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .deck import KIT, close_block, instance, models, number, open_block, pdk_root, pulse
from .ngspice import Analysis, SimulationError, simulate
from .spice import SpiceError, read_subcircuits, read_text

CLOCK_DRIVER = f"{KIT}__clkbuf_1"
DATA_DRIVER = f"{KIT}__buf_1"
LOAD = f"{KIT}__inv_1"
LOADS = 4

# Clock, sequence and time step, in s
PERIOD = 10e-9
SLEW = 50e-12
STEP = 10e-12
WARMUP = 2
CYCLES = 16

# D changes a quarter period before the edge that takes it
LONG = 0.25 * PERIOD

# Q is read this long after each edge, after CLK has fallen and before D moves
READ = 0.7 * PERIOD

# A capture reads Q while CLK is still high
CAPTURE_READ = 0.45 * PERIOD

# Q within this share of VDD of its rail is right
LEVEL = 0.10

# A capture is in time while clock-to-Q is within this share of its long-setup value
PUSHOUT = 0.10

# Search source offsets from -512 to 512 ps, ten halvings down to 1 ps
WINDOW = (-512e-12, 512e-12)
SEARCH_STEPS = 10

# Printed times carry 7 digits, 0.01 ps on a 20 ns capture
PRINTED = 0.05e-12

PORTS = {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}
OPTIONAL_PORTS = {"Q_N"}


class WrongOutput(SimulationError):
    """Q was wrong after an edge that had to write it"""


@dataclass(frozen=True)
class Pattern:
    """D of an energy run: first edge that takes a 1, and the edges in each run of equal bits"""

    name: str
    first: int | None
    run: int | None

    def bit(self, edge):
        if self.first is None or edge < self.first:
            return 0
        if self.run is None:
            return 1
        return 1 - (edge - self.first) // self.run % 2


PATTERNS = (
    Pattern("low", None, None),
    Pattern("high", 0, None),
    Pattern("half", 2, 2),
    Pattern("full", 1, 1),
)


@dataclass(frozen=True)
class Search:
    """A setup or hold search for one edge of D"""

    kind: str  # setup or hold
    edge: str  # rise or fall, the edge of D that is moved

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"

    @property
    def value(self):
        """The bit captured: D rising before the clock writes 1, D rising after it holds 0"""
        rising = self.edge == "rise"
        return int(rising) if self.kind == "setup" else int(not rising)

    @property
    def reference(self):
        return REFERENCES[self.value]


SEARCHES = (Search("setup", "rise"), Search("setup", "fall"), Search("hold", "rise"), Search("hold", "fall"))
REFERENCES = {1: "capture_one", 0: "capture_zero"}


def edge(index):
    """Midpoint of the source clock's rising edge"""
    return (index + 0.5) * PERIOD


def energy_window():
    return edge(WARMUP) - PERIOD + READ, edge(WARMUP + CYCLES) - PERIOD + READ


def short_name(cell):
    return cell.rsplit("__", 1)[-1]


def level_right(bit, volts, vdd):
    """Q is right within LEVEL of the rail of its bit"""
    return volts >= (1 - LEVEL) * vdd if bit else volts <= LEVEL * vdd


def judge_capture(value, q, clock, q_cross, limit, vdd):
    """A capture passes when Q is right and its clock-to-Q is within the limit"""
    return level_right(value, q, vdd) and q_cross - clock <= limit


@dataclass(frozen=True)
class Figures:
    energy: dict  # pattern name to fJ per cycle
    clk_q_rise: float  # ps
    clk_q_fall: float
    setup: dict  # D edge to ps
    hold: dict

    @property
    def energy_0(self):
        return (self.energy["low"] + self.energy["high"]) / 2

    @property
    def energy_50(self):
        return self.energy["half"]

    @property
    def energy_100(self):
        return self.energy["full"]

    @property
    def clk_q(self):
        return max(self.clk_q_rise, self.clk_q_fall)

    @property
    def setup_time(self):
        return max(self.setup["rise"], self.setup["fall"])

    @property
    def hold_time(self):
        return max(self.hold["rise"], self.hold["fall"])

    @property
    def d_to_q(self):
        return self.setup_time + self.clk_q

    @property
    def skew_tolerance(self):
        return min(self.clk_q_rise, self.clk_q_fall) - self.hold_time

    def table(self):
        """Figures by name, energies in fJ and times in ps"""
        return {
            "energy_0": self.energy_0, "energy_50": self.energy_50, "energy_100": self.energy_100,
            "clk_q": self.clk_q, "clk_q_rise": self.clk_q_rise, "clk_q_fall": self.clk_q_fall,
            "setup": self.setup_time, "setup_rise": self.setup["rise"], "setup_fall": self.setup["fall"],
            "hold": self.hold_time, "hold_rise": self.hold["rise"], "hold_fall": self.hold["fall"],
        }


def ratios(cell, reference):
    return {
        "ratio_0": cell.energy_0 / reference.energy_0,
        "ratio_50": cell.energy_50 / reference.energy_50,
        "ratio_100": cell.energy_100 / reference.energy_100,
        "ratio_d_to_q": cell.d_to_q / reference.d_to_q,
    }


class StepBench:
    """The step bench around one flip-flop, from netlists that hold it and the kit's drivers"""

    def __init__(self, cell, netlists, header, vdd, fixture=()):
        self.cell = cell
        self.netlists = [str(path) for path in netlists]
        self.header = list(header)
        self.vdd = vdd
        self.fixture = list(fixture)
        self.subcircuits = read_subcircuits(self.netlists)
        for name in (cell, CLOCK_DRIVER, DATA_DRIVER, LOAD):
            if name.lower() not in self.subcircuits:
                raise SpiceError(f"no subcircuit {name} in {', '.join(self.netlists)}")
        self.dut = self.subcircuits[cell.lower()]
        ports = set(self.dut.ports)
        if not PORTS <= ports or ports - PORTS - OPTIONAL_PORTS:
            raise SpiceError(f"{cell} has ports {' '.join(self.dut.ports)}; the bench drives "
                             f"{' '.join(sorted(PORTS))} and reads Q_N where there is one")

    # Analyses
    def energy_analysis(self, pattern):
        edges = range(WARMUP + CYCLES)
        measures = ["charge_cell", "charge_clock", "charge_data"] + [f"q_{index}" for index in edges]
        if pattern.name == "full":
            for index in self.timed_edges():
                measures += [f"clock_{index}", f"q_cross_{index}"]
        return Analysis(f"energy_{pattern.name}", edge(WARMUP + CYCLES - 1) + 0.75 * PERIOD,
                        tuple(f"energy_{pattern.name}_{measure}" for measure in measures))

    @staticmethod
    def timed_edges():
        """The last two edges of the full-activity run, where Q rises once and falls once"""
        last = WARMUP + CYCLES - 1
        return (last - 1, last)

    @staticmethod
    def capture_analysis(name, searched):
        measures = ["offset", "q", "clock", "data", "q_cross"] + (["pass"] if searched else [])
        return Analysis(name, edge(1) + 0.5 * PERIOD, tuple(f"{name}_{measure}" for measure in measures))

    def analyses(self, patterns=PATTERNS, searches=SEARCHES):
        found = [self.energy_analysis(pattern) for pattern in patterns]
        if searches:
            found += [self.capture_analysis(name, False) for name in REFERENCES.values()]
        for search in searches:
            names = [f"{search.name}_low", f"{search.name}_high"]
            names += [f"{search.name}_{step}" for step in range(1, SEARCH_STEPS + 1)]
            found += [self.capture_analysis(name, True) for name in names]
        return found

    # Deck
    def circuit(self):
        vdd = number(self.vdd)
        supply = {"VGND": "0", "VNB": "0"}
        lines = [
            f"* {self.cell} step bench",
            *self.header,
            *[f".include {path}" for path in self.netlists],
            ".option klu method=gear reltol=1e-4",
            "",
            "* supplies of the cell and drivers, counted, and of the loads, not counted",
            f"vcell vcell 0 {vdd}",
            f"vclock vclock 0 {vdd}",
            f"vdata vdata 0 {vdd}",
            f"vload vload 0 {vdd}",
            "",
            "* clock and data through kit drivers",
            f"vclk clk_in 0 pulse({pulse_clock(self.vdd)})",
            f"vd d_in 0 pulse({pulse(0, 0, edge(1) - LONG - SLEW / 2, SLEW, SLEW, PERIOD - SLEW, 2 * PERIOD)})",
            instance("clock", self.subcircuits[CLOCK_DRIVER.lower()],
                     dict(supply, A="clk_in", X="clk", VPWR="vclock", VPB="vclock")),
            instance("data", self.subcircuits[DATA_DRIVER.lower()],
                     dict(supply, A="d_in", X="d", VPWR="vdata", VPB="vdata")),
            "",
            "* flip-flop and its load",
            instance("dut", self.dut, dict(supply, CLK="clk", D="d", Q="q", Q_N="q_n", VPWR="vcell", VPB="vcell")),
        ]
        load = self.subcircuits[LOAD.lower()]
        lines += [instance(f"load{index}", load, dict(supply, A="q", Y=f"y{index}", VPWR="vload", VPB="vload"))
                  for index in range(1, LOADS + 1)]
        if self.fixture:
            lines += ["", "* fixture", *self.fixture]
        start = f".ic v(q)=0 v(q_n)={vdd}" if "Q_N" in self.dut.ports else ".ic v(q)=0"
        lines += ["", "* start from a stored 0", start]
        return lines

    def deck(self, patterns=PATTERNS, searches=SEARCHES):
        lines = self.circuit() + ["", ".control"]
        for pattern in patterns:
            lines += self.energy_lines(pattern)
        if searches:
            for value, name in REFERENCES.items():
                lines += self.capture_lines(name, "setup", value, number(LONG))
                lines += [f"let limit = {number(1 + PUSHOUT)} * ({name}_q_cross - {name}_clock)",
                          f'set {name}_limit = "$&limit"']
        for search in searches:
            lines += self.search_lines(search)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def tran(self, stop):
        return f"tran {number(STEP)} {number(stop)} 0 {number(STEP)}"

    def energy_lines(self, pattern):
        analysis = self.energy_analysis(pattern)
        name = analysis.name
        vdd, half = self.vdd, number(self.vdd / 2)
        start, stop = (number(value) for value in energy_window())
        if pattern.first is None:
            source = pulse(0, 0, edge(1) - LONG - SLEW / 2, SLEW, SLEW, PERIOD - SLEW, 2 * PERIOD)
        else:
            delay = edge(pattern.first) - LONG - SLEW / 2
            run = pattern.run or 100
            source = pulse(0, vdd, delay, SLEW, SLEW, run * PERIOD - SLEW, 2 * run * PERIOD)
        lines = [
            "",
            f"* energy, D {pattern.name}",
            f"alter @vd[pulse] = [ {source} ]",
            self.tran(analysis.stop),
            *open_block(name),
            f"meas tran {name}_charge_cell integ i(vcell) from={start} to={stop}",
            f"meas tran {name}_charge_clock integ i(vclock) from={start} to={stop}",
            f"meas tran {name}_charge_data integ i(vdata) from={start} to={stop}",
        ]
        lines += [f"meas tran {name}_q_{index} find v(q) at={number(edge(index) + READ)}"
                  for index in range(WARMUP + CYCLES)]
        if pattern.name == "full":
            for index in self.timed_edges():
                after = number(edge(index) - LONG)
                lines += [f"meas tran {name}_clock_{index} when v(clk)={half} rise=1 from={after}",
                          f"meas tran {name}_q_cross_{index} when v(q)={half} cross=1 from={after}"]
        return lines + close_block(name)

    def capture_lines(self, name, kind, value, offset, reference=None, bounds=None):
        """One capture at edge 1 after edge 0 wrote the other bit

        OFFSET is a number or a control variable, the source's D edge before the clock
        edge for setup and after it for hold. A searched capture is judged against the
        REFERENCE capture's clock-to-Q, and a halving step moves one of its BOUNDS.
        """
        vdd, half = self.vdd, number(self.vdd / 2)
        old, new = number((1 - value) * vdd), number(value * vdd)
        slew, long = number(SLEW), number(200 * PERIOD)
        lines = ["", f"* capture of {value}, {name}"]
        if kind == "setup":
            lines += [f"let delay = {number(edge(1) - SLEW / 2)} - ({offset})",
                      f"alter @vd[pulse] = [ {old} {new} $&delay {slew} {slew} {long} {long} ]"]
        else:
            lines += [f"let width = {number(LONG - SLEW)} + ({offset})",
                      f"alter @vd[pulse] = [ {old} {new} {number(edge(1) - LONG - SLEW / 2)} {slew} {slew} "
                      f"$&width {long} ]"]
        after = number(edge(1) - LONG)
        right = f"{name}_q >= {number((1 - LEVEL) * vdd)}" if value else f"{name}_q <= {number(LEVEL * vdd)}"
        lines += [
            self.tran(edge(1) + 0.5 * PERIOD),
            *open_block(name),
            f"let {name}_offset = {offset}",
            f"print {name}_offset",
            f"meas tran {name}_q find v(q) at={number(edge(1) + CAPTURE_READ)}",
            f"meas tran {name}_clock when v(clk)={half} rise=1 from={after}",
            f"meas tran {name}_data when v(d)={half} cross={1 if kind == 'setup' else 2}",
            f"if {right}",
            f"  meas tran {name}_q_cross when v(q)={half} cross=1 from={after}",
        ]
        if reference is None:
            lines += ["else", f"  let {name}_q_cross = 0", f"  print {name}_q_cross", "end"]
            return lines + close_block(name)

        # Judge the capture against the reference's clock-to-Q
        low, high = bounds or (None, None)
        lines += [
            f"  if ({name}_q_cross - {name}_clock) <= ${reference}_limit",
            f"    let {name}_pass = 1",
            *([f'    set {high} = "{offset}"'] if bounds else []),
            "  else",
            f"    let {name}_pass = 0",
            *([f'    set {low} = "{offset}"'] if bounds else []),
            "  end",
            "else",
            f"  let {name}_q_cross = 0",
            f"  print {name}_q_cross",
            f"  let {name}_pass = 0",
            *([f'  set {low} = "{offset}"'] if bounds else []),
            "end",
            f"print {name}_pass",
        ]
        return lines + close_block(name)

    def search_lines(self, search):
        """Endpoints of the window, then a fixed number of halvings"""
        low, high = f"{search.name}_low_bound", f"{search.name}_high_bound"
        lines = ["", f"* {search.kind} search, D {search.edge}",
                 f"set {low} = {number(WINDOW[0])}", f"set {high} = {number(WINDOW[1])}"]
        for end, offset in (("low", WINDOW[0]), ("high", WINDOW[1])):
            lines += self.capture_lines(f"{search.name}_{end}", search.kind, search.value, number(offset),
                                        search.reference)
        for step in range(1, SEARCH_STEPS + 1):
            lines += [f"let next = (${low} + ${high}) / 2", f'set {search.name}_offset = "$&next"']
            lines += self.capture_lines(f"{search.name}_{step}", search.kind, search.value,
                                        f"${search.name}_offset", search.reference, (low, high))
        return lines

    # Figures
    def energy(self, values, pattern):
        """Energy per cycle in fJ, after checking Q at every edge"""
        name = f"energy_{pattern.name}"
        self.check_levels(values, name, pattern)
        charge = sum(values[f"{name}_charge_{supply}"] for supply in ("cell", "clock", "data"))
        return -self.vdd * charge / CYCLES * 1e15

    def check_levels(self, values, name, pattern):
        for index in range(WARMUP + CYCLES):
            bit = pattern.bit(index)
            volts = values[f"{name}_q_{index}"]
            if not level_right(bit, volts, self.vdd):
                raise WrongOutput(f"{self.cell}: {name}: Q = {volts:.3f} V after edge {index}, which writes {bit}")

    def clock_to_q(self, values):
        """Clock-to-Q of rising and falling Q in ps, from the full-activity run"""
        found = {}
        full = PATTERNS[3]
        for index in self.timed_edges():
            delay = (values[f"energy_full_q_cross_{index}"] - values[f"energy_full_clock_{index}"]) * 1e12
            if delay <= 0:
                raise WrongOutput(f"{self.cell}: Q crossed before CLK at edge {index}")
            found["rise" if full.bit(index) else "fall"] = delay
        return found["rise"], found["fall"]

    def reference_limit(self, values, value):
        name = REFERENCES[value]
        q, clock, q_cross = values[f"{name}_q"], values[f"{name}_clock"], values[f"{name}_q_cross"]
        if not judge_capture(value, q, clock, q_cross, float("inf"), self.vdd) or q_cross <= clock:
            raise WrongOutput(f"{self.cell}: {name}: Q = {q:.3f} V after a capture with long setup")
        return (1 + PUSHOUT) * (q_cross - clock)

    def search_result(self, values, search):
        """Replay the halvings from the printed captures and return the offset at the pins, in ps"""
        limit = self.reference_limit(values, search.value)

        def outcome(name):
            flag = values[f"{name}_pass"]
            if flag not in (0, 1):
                raise SimulationError(f"{self.cell}: {name}: pass flag {flag}")
            args = [values[f"{name}_{part}"] for part in ("q", "clock", "q_cross")]
            mine = judge_capture(search.value, *args, limit, self.vdd)
            near = abs(args[2] - args[1] - limit) <= PRINTED
            if mine != bool(flag) and not near:
                raise SimulationError(f"{self.cell}: {name}: the deck judged {int(flag)}, the reader {int(mine)}")
            return bool(flag)

        # Check the window holds the boundary
        if outcome(f"{search.name}_low"):
            raise SimulationError(f"{self.cell}: {search.name} passes at {WINDOW[0] * 1e12:g} ps, "
                                  f"below the search window")
        if not outcome(f"{search.name}_high"):
            raise SimulationError(f"{self.cell}: {search.name} fails at {WINDOW[1] * 1e12:g} ps, "
                                  f"above the search window")

        # Follow the halvings
        low, high, passing = WINDOW[0], WINDOW[1], f"{search.name}_high"
        for step in range(1, SEARCH_STEPS + 1):
            name = f"{search.name}_{step}"
            offset = values[f"{name}_offset"]
            if abs(offset - (low + high) / 2) > 1e-16:
                raise SimulationError(f"{self.cell}: {name} ran at {offset * 1e12:g} ps, "
                                      f"not halfway between {low * 1e12:g} and {high * 1e12:g} ps")
            if outcome(name):
                high, passing = offset, name
            else:
                low = offset

        # Measure the offset at the cell's pins
        clock, data = values[f"{passing}_clock"], values[f"{passing}_data"]
        return (clock - data if search.kind == "setup" else data - clock) * 1e12

    def figures(self, values):
        energy = {pattern.name: self.energy(values, pattern) for pattern in PATTERNS}
        rise, fall = self.clock_to_q(values)
        found = {search.name: self.search_result(values, search) for search in SEARCHES}
        return Figures(energy, rise, fall, {edge: found[f"setup_{edge}"] for edge in ("rise", "fall")},
                       {edge: found[f"hold_{edge}"] for edge in ("rise", "fall")})

    def run(self, folder, patterns=PATTERNS, searches=SEARCHES):
        """Simulate some of the analyses in one ngspice session and return the printed measures"""
        return simulate(self.deck(patterns, searches), folder, self.analyses(patterns, searches))

    def measure(self, folder):
        return self.figures(self.run(folder))


def pulse_clock(vdd):
    return pulse(0, vdd, PERIOD / 2 - SLEW / 2, SLEW, SLEW, PERIOD / 2 - SLEW, PERIOD)


def lef_area(paths, cell):
    """Cell area in um2 from the SIZE of its MACRO in one of several LEF files"""
    for path in paths:
        text = read_text(path)
        match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                          re.MULTILINE | re.DOTALL)
        if match:
            break
    else:
        raise SpiceError(f"no MACRO {cell} in {', '.join(map(str, paths))}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise SpiceError(f"{path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise SpiceError(f"{path}: can't read SIZE {size.group(1)} BY {size.group(2)} of {cell}") from None
    if width <= 0 or height <= 0:
        raise SpiceError(f"{path}: MACRO {cell} has SIZE {width} BY {height}")
    return width * height


def header_lines(args):
    if args.header:
        return [f".include {args.header}"]
    return models(pdk_root(), args.process, args.temperature)


def measure_cell(cell, args, folder):
    """Run one cell's session and return its figures and seconds"""
    started = time.monotonic()
    bench = StepBench(cell, args.netlist, header_lines(args), args.vdd)
    figures = bench.measure(Path(folder) / short_name(cell))
    return figures, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.step", description=__doc__)
    parser.add_argument("cell", help="flip-flop to measure")
    parser.add_argument("reference", nargs="?", help="flip-flop to compare it with, measured in the same run")
    parser.add_argument("--netlist", action="append", required=True,
                        help="SPICE file with the flip-flops and the kit's clkbuf_1, buf_1 and inv_1; repeat for more")
    parser.add_argument("--header", help="SPICE file that loads the models and sets the temperature")
    parser.add_argument("--process", default="tt", help="model corner, without --header")
    parser.add_argument("--temperature", type=float, default=25, help="in C, without --header")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--lef", action="append", default=[],
                        help="LEF with a cell's SIZE, for its area; repeat so that every cell has one")
    parser.add_argument("--work", default="build/step", help="run folder")
    args = parser.parse_args(argv)

    cells = [args.cell] + ([args.reference] if args.reference else [])
    started = time.monotonic()
    try:
        # Read every area before the long runs
        areas = {cell: lef_area(args.lef, cell) for cell in cells} if args.lef else {}

        # Run one ngspice session for each cell, in parallel
        print(f"step: {' and '.join(cells)} at {args.vdd:g} V in {args.work}", flush=True)
        with ThreadPoolExecutor(max_workers=len(cells)) as pool:
            futures = [pool.submit(measure_cell, cell, args, args.work) for cell in cells]
            results = {}
            for cell, future in zip(cells, futures):
                results[cell], seconds = future.result()
                print(f"step: {cell} measured in {seconds:.0f} s", flush=True)
    except (SimulationError, SpiceError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    # Print each cell's figures, then the ratios
    for cell in cells:
        prefix = short_name(cell)
        for name, value in results[cell].table().items():
            print(f"{prefix}_{name} = {value:.6g}")
        if areas:
            print(f"{prefix}_area = {areas[cell]:.6g}")
    if args.reference:
        for name, value in ratios(results[args.cell], results[args.reference]).items():
            print(f"{name} = {value:.6g}")
    print(f"step: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
