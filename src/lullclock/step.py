"""Step bench of a flip-flop: energy per clock, clock-to-Q, setup and hold"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .deck import KIT, close_block, instance, models, number, open_block, pdk_root, pulse
from .kit import KitError, extract as extract_kit
from .ngspice import Analysis, Session, SimulationError
from .spice import SpiceError, read_subcircuits, read_text

CLOCK_DRIVER = f"{KIT}__clkbuf_1"
DATA_DRIVER = f"{KIT}__buf_1"
LOAD = f"{KIT}__inv_1"
LOADS = 4
DRIVERS = (CLOCK_DRIVER, DATA_DRIVER, LOAD)

# Clock and time step, in s
PERIOD = 10e-9
SLEW = 50e-12
STEP = 10e-12

# Energy run: the bit that each edge writes, D changing every second cycle
BITS = (0, 0, 1, 1, 0, 0)
WARMUP = 2
COUNTED = tuple(range(WARMUP, len(BITS)))
CYCLES = len(COUNTED)
SUPPLIES = ("cell", "clock", "data")

# Clock-to-Q is timed at the counted edges that change Q
TIMED = {2: "rise", 4: "fall"}

# D changes a quarter period before the edge that takes it
LONG = 0.25 * PERIOD

# Q is read this long after each edge, after CLK has fallen and before D moves
READ = 0.7 * PERIOD

# Q within this share of VDD of its rail is right
LEVEL = 0.10

# A capture is in time while clock-to-Q is within this share of its long-setup value
PUSHOUT = 0.10

# Captures: a first edge writes the other bit and CLK stays high at least this long, or twice the
# slower clock-to-Q, then low for half a period before the captured edge
FIRST_EDGE = 0.5e-9
FIRST_HIGH = 1e-9

# Q of a capture is read twice its clock-to-Q limit after the edge, and at least this long after it
CAPTURE_READ = 1e-9

# Searches close on a bracket this wide, with at most this many captures each
RESOLUTION = 1e-12
MOST_CAPTURES = 24

PORTS = {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}
OPTIONAL_PORTS = {"Q_N"}


class WrongOutput(SimulationError):
    """Q was wrong after an edge that had to write it"""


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


SEARCHES = (Search("setup", "rise"), Search("setup", "fall"), Search("hold", "rise"), Search("hold", "fall"))


def edge(index):
    """Midpoint of the source clock's rising edge in the energy run"""
    return (index + 0.5) * PERIOD


def cycle_window(index):
    """The cycle that holds edge INDEX, from one read of Q to the next"""
    return edge(index) - PERIOD + READ, edge(index) + READ


def short_name(cell):
    return cell.rsplit("__", 1)[-1]


def level_right(bit, volts, vdd):
    """Q is right within LEVEL of the rail of its bit"""
    return volts >= (1 - LEVEL) * vdd if bit else volts <= LEVEL * vdd


def judge_capture(value, q, clock, q_cross, limit, vdd):
    """A capture passes when Q is right and its clock-to-Q is within the limit"""
    return level_right(value, q, vdd) and q_cross - clock <= limit


def energies_by_activity(cycles):
    """Energies in fJ from each counted cycle's: D held low, held high, changing every second cycle and every cycle"""
    held = {BITS[index]: energy for index, energy in cycles.items() if BITS[index] == BITS[index - 1]}
    changed = [energy for index, energy in cycles.items() if BITS[index] != BITS[index - 1]]
    return {"low": held[0], "high": held[1], "half": sum(cycles.values()) / len(cycles),
            "full": sum(changed) / len(changed)}


@dataclass(frozen=True)
class Figures:
    energy: dict  # low, high, half and full to fJ per cycle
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


@dataclass
class Probe:
    offset: float  # s, at the sources
    passed: bool
    excess: float | None  # clock-to-Q less its limit, in s, where Q is right
    pins: float = 0.0  # the offset at the cell's pins, in s


@dataclass
class BoundarySearch:
    """The least passing offset of a capture, bracketed to RESOLUTION

    Captures pass from the boundary upwards. The search starts at START, walks away
    from the side it has seen until it has a pass and a fail, and then closes the
    bracket. Each step aims at the secant through the two captures whose
    clock-to-Q lies nearest its limit; a capture whose Q is wrong gives no
    clock-to-Q, and the walk doubles its step past it. Near the secant's root it
    steps half the resolution past it, so that two captures close the bracket,
    and it bisects a bracket less than twice the resolution wide or one that
    three steps have not halved.
    """

    low: float  # the window, s
    high: float
    start: float = 0.0
    resolution: float = RESOLUTION
    most: int = MOST_CAPTURES
    probes: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    stride: float = 0.0

    def add(self, probe):
        if any(abs(probe.offset - seen.offset) < self.resolution / 8 for seen in self.probes):
            raise SimulationError(f"the search probed {probe.offset * 1e12:.4g} ps twice")
        self.probes.append(probe)
        passing, failing = self.ends()
        if passing and failing and passing.offset <= failing.offset:
            raise SimulationError(f"captures pass at {passing.offset * 1e12:.4g} ps and fail at "
                                  f"{failing.offset * 1e12:.4g} ps above it")
        if passing and failing:
            self.widths.append(passing.offset - failing.offset)

    def ends(self):
        """The least passing capture and the greatest failing one"""
        passing = [probe for probe in self.probes if probe.passed]
        failing = [probe for probe in self.probes if not probe.passed]
        return (min(passing, key=lambda probe: probe.offset) if passing else None,
                max(failing, key=lambda probe: probe.offset) if failing else None)

    @property
    def done(self):
        passing, failing = self.ends()
        # Allow for rounding in the offsets that close the bracket
        return bool(passing and failing and passing.offset - failing.offset <= self.resolution * (1 + 1e-6))

    @property
    def result(self):
        """The least passing capture of a closed bracket"""
        if not self.done:
            raise SimulationError("the search has not closed its bracket")
        return self.ends()[0]

    def secant(self):
        """Root of the line through the two captures nearest the limit, or None"""
        timed = [probe for probe in self.probes if probe.excess is not None]
        timed.sort(key=lambda probe: abs(probe.excess))
        if len(timed) >= 2 and timed[0].excess != timed[1].excess:
            a, b = timed[0], timed[1]
            return a.offset - a.excess * (a.offset - b.offset) / (a.excess - b.excess)
        if len(timed) == 1:
            # Take one ps of offset for one ps of clock-to-Q
            return timed[0].offset + timed[0].excess
        return None

    def next(self):
        """The next offset to capture, or None once the bracket is closed"""
        if self.done:
            return None
        if len(self.probes) >= self.most:
            raise SimulationError(f"the search has not closed on {self.resolution * 1e12:g} ps "
                                  f"in {self.most} captures")
        if not self.probes:
            self.stride = (self.high - self.low) / 16
            return min(max(self.start, self.low), self.high)
        passing, failing = self.ends()
        estimate = self.secant()
        if passing is None or failing is None:
            return self.walk(passing, failing, estimate)

        # Close the bracket, halving one less than twice the resolution wide
        low, high = failing.offset, passing.offset
        if high - low <= 2 * self.resolution or (len(self.widths) >= 4 and self.widths[-1] > self.widths[-4] / 2):
            return (low + high) / 2
        if estimate is None or not low < estimate < high:
            estimate = (low + high) / 2
        if estimate - low <= self.resolution:
            return low + self.resolution
        if high - estimate <= self.resolution:
            return high - self.resolution
        return estimate - self.resolution / 2 if high - estimate > estimate - low else estimate + self.resolution / 2

    def walk(self, passing, failing, estimate):
        """Step down from passes or up from fails, within the window"""
        last = self.probes[-1].offset
        downward = failing is None
        ahead = estimate is not None and (estimate < last if downward else estimate > last)
        if ahead:
            self.stride = min(max(abs(estimate - last), self.resolution), 2 * self.stride)
        elif len(self.probes) > 1:
            self.stride *= 2
        offset = last - self.stride if downward else last + self.stride
        end = self.low if downward else self.high
        if (downward and last <= self.low) or (not downward and last >= self.high):
            seen = "passes" if downward else "fails"
            raise SimulationError(f"the capture {seen} at {end * 1e12:.4g} ps, the end of the search window")
        return max(offset, self.low) if downward else min(offset, self.high)


@dataclass(frozen=True)
class Timeline:
    """Times of a capture, in s: the first edge, the captured edge and the read of Q"""

    first: float
    edge: float
    read: float

    @property
    def stop(self):
        """One time step past the read, so that the read lies inside the analysis"""
        return self.read + STEP


class StepBench:
    """The step bench around one flip-flop, from netlists that hold it and the kit's drivers

    One ngspice session runs the energy run, then each capture of the four setup
    and hold searches, each chosen from the captures before it.
    """

    def __init__(self, cell, netlists, header, vdd, fixture=()):
        self.cell = cell
        self.netlists = [str(Path(path).resolve()) for path in netlists]
        self.header = list(header)
        self.vdd = vdd
        self.fixture = list(fixture)
        self.subcircuits = read_subcircuits(self.netlists)
        for name in (cell, *DRIVERS):
            if name.lower() not in self.subcircuits:
                raise SpiceError(f"no subcircuit {name} in {', '.join(self.netlists)}")
        self.dut = self.subcircuits[cell.lower()]
        ports = set(self.dut.ports)
        if not PORTS <= ports or ports - PORTS - OPTIONAL_PORTS:
            raise SpiceError(f"{cell} has ports {' '.join(self.dut.ports)}; the bench drives "
                             f"{' '.join(sorted(PORTS))} and reads Q_N where there is one")

    # Circuit
    def circuit(self):
        vdd = number(self.vdd)
        supply = {"VGND": "0", "VNB": "0"}
        lines = [
            f"* {self.cell} step bench",
            *self.header,
            *[f".include {path}" for path in self.netlists],
            ".option klu method=gear reltol=1e-4 noinit",
            "",
            "* supplies of the cell and drivers, counted, and of the loads, not counted",
            f"vcell vcell 0 {vdd}",
            f"vclock vclock 0 {vdd}",
            f"vdata vdata 0 {vdd}",
            f"vload vload 0 {vdd}",
            "",
            "* clock and data through kit drivers",
            f"vclk clk_in 0 pulse({pulse_clock(self.vdd)})",
            f"vd d_in 0 pulse({self.energy_data()})",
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
        return lines + ["", "* start from a stored 0", start]

    def tran(self, stop):
        return f"tran {number(STEP)} {number(stop)} 0 {number(STEP)}"

    # Energy run
    def energy_data(self):
        """D of the energy run: low for two edges, then high for two and low for two"""
        first = BITS.index(1)
        return pulse(0, self.vdd, edge(first) - LONG - SLEW / 2, SLEW, SLEW, 2 * PERIOD - SLEW, 4 * PERIOD)

    def energy_analysis(self):
        measures = [f"charge_{supply}_{index}" for index in COUNTED for supply in SUPPLIES]
        measures += [f"q_{index}" for index in range(len(BITS))]
        for index in TIMED:
            measures += [f"clock_{index}", f"q_cross_{index}"]
        return Analysis("energy", edge(len(BITS) - 1) + 0.75 * PERIOD, tuple(f"energy_{name}" for name in measures))

    def energy_lines(self):
        analysis = self.energy_analysis()
        half = number(self.vdd / 2)
        lines = ["* energy, D changing every second cycle", f"alter @vd[pulse] = [ {self.energy_data()} ]",
                 self.tran(analysis.stop), *open_block("energy")]
        for index in COUNTED:
            start, stop = (number(value) for value in cycle_window(index))
            lines += [f"meas tran energy_charge_{supply}_{index} integ i(v{supply}) from={start} to={stop}"
                      for supply in SUPPLIES]
        lines += [f"meas tran energy_q_{index} find v(q) at={number(edge(index) + READ)}" for index in range(len(BITS))]
        for index in TIMED:
            after = number(edge(index) - LONG)
            lines += [f"meas tran energy_clock_{index} when v(clk)={half} rise=1 from={after}",
                      f"meas tran energy_q_cross_{index} when v(q)={half} cross=1 from={after}"]
        return lines + close_block("energy")

    def energies(self, values):
        """Energy per cycle in fJ by activity, after checking Q at every edge"""
        self.check_levels(values)
        cycles = {index: -self.vdd * sum(values[f"energy_charge_{supply}_{index}"] for supply in SUPPLIES) * 1e15
                  for index in COUNTED}
        return energies_by_activity(cycles)

    def check_levels(self, values):
        for index, bit in enumerate(BITS):
            volts = values[f"energy_q_{index}"]
            if not level_right(bit, volts, self.vdd):
                raise WrongOutput(f"{self.cell}: energy run: Q = {volts:.3f} V after edge {index}, which writes {bit}")

    def clock_to_q(self, values):
        """Clock-to-Q of rising and falling Q in s, at the counted edges that change Q"""
        found = {}
        for index, sense in TIMED.items():
            delay = values[f"energy_q_cross_{index}"] - values[f"energy_clock_{index}"]
            if delay <= 0:
                raise WrongOutput(f"{self.cell}: Q crossed before CLK at edge {index}")
            found[sense] = delay
        return found

    # Captures
    def timeline(self, clock_to_q, limit):
        """A capture's times from the energy run's clock-to-Q, in s"""
        high = max(FIRST_HIGH, 2 * max(clock_to_q.values()))
        captured = FIRST_EDGE + high + PERIOD / 2
        return Timeline(FIRST_EDGE, captured, captured + max(CAPTURE_READ, 2 * limit))

    def capture_analysis(self, name, times):
        return Analysis(name, times.stop, tuple(f"{name}_{part}" for part in ("q", "clock", "data", "q_cross")))

    def capture_lines(self, name, search, offset, times):
        """One capture at edge two after the first edge wrote the other bit

        OFFSET is the source's D edge before the clock edge for setup and after it for hold.
        """
        vdd, half = self.vdd, number(self.vdd / 2)
        old, new = (1 - search.value) * vdd, search.value * vdd
        clock = pulse(0, vdd, times.first - SLEW / 2, SLEW, SLEW, times.edge - times.first - PERIOD / 2 - SLEW,
                      times.edge - times.first)
        if search.kind == "setup":
            data = pulse(old, new, times.edge - offset - SLEW / 2, SLEW, SLEW, 1, 2)
        else:
            data = pulse(old, new, times.edge - LONG - SLEW / 2, SLEW, SLEW, LONG - SLEW + offset, 1)
        after = number(times.edge - LONG)
        right = f"{name}_q >= {number((1 - LEVEL) * vdd)}" if search.value else f"{name}_q <= {number(LEVEL * vdd)}"
        return [
            f"* {search.name} at {offset * 1e12:.6g} ps",
            f"alter @vclk[pulse] = [ {clock} ]",
            f"alter @vd[pulse] = [ {data} ]",
            self.tran(times.stop),
            *open_block(name),
            f"meas tran {name}_q find v(q) at={number(times.read)}",
            f"meas tran {name}_clock when v(clk)={half} rise=1 from={after}",
            f"meas tran {name}_data when v(d)={half} cross={1 if search.kind == 'setup' else 2}",
            f"if {right}",
            f"  meas tran {name}_q_cross when v(q)={half} cross=1 from={after}",
            "else",
            f"  let {name}_q_cross = 0",
            f"  print {name}_q_cross",
            "end",
            *close_block(name),
        ]

    def probe(self, values, name, search, offset, limit):
        """Judge one capture from its printed measures"""
        q, clock, data, q_cross = (values[f"{name}_{part}"] for part in ("q", "clock", "data", "q_cross"))
        right = level_right(search.value, q, self.vdd)
        if right and q_cross <= clock:
            raise SimulationError(f"{self.cell}: {name}: Q crossed before CLK")
        pins = clock - data if search.kind == "setup" else data - clock
        excess = q_cross - clock - limit if right else None
        return Probe(offset, judge_capture(search.value, q, clock, q_cross, limit, self.vdd), excess, pins)

    def search(self, session, search, clock_to_q, start=0.0, say=None):
        """Run one search's captures in the session from the source offset START; return its least passing capture"""
        reference = clock_to_q["rise" if search.value else "fall"]
        limit = (1 + PUSHOUT) * reference
        times = self.timeline(clock_to_q, limit)
        walk = BoundarySearch(-reference, reference, start)
        while (offset := walk.next()) is not None:
            name = f"{search.name}_{len(walk.probes) + 1}"
            values = session.run(self.capture_lines(name, search, offset, times),
                                 [self.capture_analysis(name, times)])
            walk.add(self.probe(values, name, search, offset, limit))
        if say:
            say(f"{self.cell}: {search.name} closed in {len(walk.probes)} captures")
        return walk.result

    # Runs
    def session(self, folder):
        return Session("\n".join(self.circuit() + [".end"]) + "\n", folder)

    def energy_run(self, session):
        """Energies by activity in fJ, and clock-to-Q of rising and falling Q in s"""
        values = session.run(self.energy_lines(), [self.energy_analysis()])
        return self.energies(values), self.clock_to_q(values)

    def measure_energies(self, folder):
        with self.session(folder) as session:
            return self.energy_run(session)[0]

    def measure_searches(self, session, clock_to_q, searches=SEARCHES, say=None):
        """Offsets at the pins by search name, in ps"""
        found, starts = {}, {}
        for search in searches:
            try:
                # Start where the search of the other D edge of the same kind ended
                result = self.search(session, search, clock_to_q, starts.get(search.kind, 0.0), say)
                starts[search.kind] = result.offset
                found[search.name] = result.pins * 1e12
            except SimulationError as error:
                raise type(error)(f"{self.cell}: {search.name}: {error}") from None
        return found

    def measure(self, folder, say=None):
        with self.session(folder) as session:
            energy, clock_to_q = self.energy_run(session)
            found = self.measure_searches(session, clock_to_q, say=say)
        return Figures(energy, clock_to_q["rise"] * 1e12, clock_to_q["fall"] * 1e12,
                       {edge: found[f"setup_{edge}"] for edge in ("rise", "fall")},
                       {edge: found[f"hold_{edge}"] for edge in ("rise", "fall")})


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
        return [f".include {Path(args.header).resolve()}"]
    return models(pdk_root(), args.process, args.temperature)


def measure_cell(cell, args, folder):
    """Run one cell's session and return its figures and seconds"""
    started = time.monotonic()
    bench = StepBench(cell, args.netlist, header_lines(args), args.vdd)
    figures = bench.measure(Path(folder) / short_name(cell), say=lambda line: print(f"step: {line}", flush=True))
    return figures, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.step", description=__doc__)
    parser.add_argument("cell", help="flip-flop to measure")
    parser.add_argument("reference", nargs="?", help="flip-flop to compare it with, measured in the same run")
    parser.add_argument("--netlist", action="append", required=True,
                        help="SPICE file with the flip-flops, and with the kit's clkbuf_1, buf_1 and inv_1 "
                             "where --extract-kit is not given; repeat for more")
    parser.add_argument("--header", help="SPICE file that loads the models and sets the temperature")
    parser.add_argument("--process", default="tt", help="model corner, without --header")
    parser.add_argument("--temperature", type=float, default=25, help="in C, without --header")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--lef", action="append", default=[],
                        help="LEF with a cell's SIZE, for its area; repeat so that every cell has one")
    parser.add_argument("--work", default="build/step", help="run folder")
    parser.add_argument("--extract-kit", action="store_true",
                        help="extract the kit's flip-flop, drivers and load with rc through signoff/kit.toml, "
                             "in the run folder, rather than read them from --netlist")
    parser.add_argument("--signoff", default="signoff", help="signoff command, with --extract-kit")
    parser.add_argument("--project", default=".", help="project root holding signoff/kit.toml, with --extract-kit")
    args = parser.parse_args(argv)

    cells = [args.cell] + ([args.reference] if args.reference else [])
    started = time.monotonic()
    try:
        # Read every area before the long runs
        areas = {cell: lef_area(args.lef, cell) for cell in cells} if args.lef else {}

        # Extract the kit's cells of the bench with rc
        if args.extract_kit:
            kit_cells = [cell for cell in cells if cell.startswith(f"{KIT}__")] + list(DRIVERS)
            print(f"step: extracting {', '.join(kit_cells)} with rc", flush=True)
            args.netlist += [str(path) for path in extract_kit(Path(args.work) / "kit", kit_cells, args.signoff,
                                                               args.project).values()]

        # Run one ngspice session for each cell, in parallel
        print(f"step: {' and '.join(cells)} at {args.vdd:g} V in {args.work}", flush=True)
        with ThreadPoolExecutor(max_workers=len(cells)) as pool:
            futures = [pool.submit(measure_cell, cell, args, args.work) for cell in cells]
            results = {}
            for cell, future in zip(cells, futures):
                results[cell], seconds = future.result()
                print(f"step: {cell} measured in {seconds:.0f} s", flush=True)
    except (KitError, SimulationError, SpiceError, ValueError) as error:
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
