"""Pre-layout write, hold and glitch bench of the flip-flop"""

import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .deck import KIT, close_block, kit_netlist, models, open_block, pdk_root
from .ngspice import Analysis, SimulationError, simulate
from .schematic import schematic
from .sizes import SizesError, load_sizes

CELL = "lullclock__saff_1"
LATCH = ("P5", "N8", "PI1", "NI1", "PI2", "NI2", "PI3", "NI3", "N5")

# Levels within this share of VDD of their rail pass
LIMIT = 0.10

# Clock and sequence, in s
PERIOD = 10e-9
SLEW = 50e-12
STEP = 10e-12
HOLD_CYCLES = 4
LEVELS = (1, 0, 1)
LOADS = 4

# Instants after a hold's last falling edge, as shares of PERIOD
HIGH_CHECK = -0.05
LOW_CHECK = 0.25
D_CHANGE = 0.30

WORKERS = 4

NET_NAMES = {"q": "Q", "qn": "Q_N"}
EDGE_NAMES = {"rise": "rising", "fall": "falling"}


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temperature: float

    @property
    def name(self):
        if self.temperature < 0:
            temperature = f"n{-self.temperature:02.0f}"
        else:
            temperature = f"{self.temperature:03.0f}"
        return f"{self.process}_{temperature}C_{self.vdd:.2f}".replace(".", "v")


REQUIRED = (
    Corner("tt", 1.80, 25),
    Corner("ss", 1.60, 100),
    Corner("ss", 1.60, -40),
    Corner("ff", 1.95, -40),
)
REVIEW = (
    Corner("fs", 1.60, -40),
    Corner("fs", 1.60, 100),
    Corner("sf", 1.60, -40),
    Corner("sf", 1.60, 100),
)
CORNERS = REQUIRED + REVIEW
GLITCH_CORNERS = (REQUIRED[0], REQUIRED[3])


@dataclass(frozen=True)
class Check:
    name: str
    net: str
    time: float
    level: int


@dataclass(frozen=True)
class Window:
    name: str
    net: str
    start: float
    end: float
    rail: int
    level: int  # the stored value, which is Q's level
    edge: str


@dataclass(frozen=True)
class Bench:
    """The flip-flop at one corner with Q driving `loads` kit inv_1 inputs"""

    corner: Corner
    loads: int = LOADS

    @property
    def name(self):
        return f"{self.corner.name}_load{self.loads}"

    @property
    def stop(self):
        return (len(LEVELS) * HOLD_CYCLES + 0.5) * PERIOD

    def edges(self, hold):
        """Rise and fall times of the source clock in each cycle of one hold"""
        first = hold * HOLD_CYCLES
        return [((cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD) for cycle in range(first, first + HOLD_CYCLES)]

    def checks(self):
        """Level checks at the end of each hold, just before CLK falls and in the low phase after"""
        checks = []
        for hold, level in enumerate(LEVELS):
            fall = self.edges(hold)[-1][1]
            for phase, offset in (("high", HIGH_CHECK), ("low", LOW_CHECK)):
                for net in NET_NAMES:
                    expected = level if net == "q" else 1 - level
                    checks.append(Check(f"{net}_h{hold}_{phase}", net, fall + offset * PERIOD, expected))
        return checks

    def windows(self):
        """Glitch windows after each clock edge of the cycles that keep the stored value

        Skip each hold's first cycle, which writes.
        """
        windows = []
        for hold, level in enumerate(LEVELS):
            for cycle, (rise, fall) in enumerate(self.edges(hold)[1:], start=1):
                for edge, start, end in (("rise", rise, fall), ("fall", fall, fall + LOW_CHECK * PERIOD)):
                    for net in NET_NAMES:
                        rail = level if net == "q" else 1 - level
                        extreme = "min" if rail else "max"
                        name = f"{net}_{extreme}_h{hold}_c{cycle}_{edge}"
                        windows.append(Window(name, net, start, end, rail, level, edge))
        return windows

    def analysis(self):
        measures = [check.name for check in self.checks()] + [window.name for window in self.windows()]
        return Analysis("prelayout", self.stop, tuple(measures))

    def d_points(self):
        """PWL of the D source: each hold's level, changed late in the low phase before it"""
        vdd = self.corner.vdd
        points = [(0.0, LEVELS[0] * vdd)]
        for hold in range(1, len(LEVELS)):
            change = self.edges(hold - 1)[-1][1] + D_CHANGE * PERIOD
            points += [(change, LEVELS[hold - 1] * vdd), (change + SLEW, LEVELS[hold] * vdd)]
        return " ".join(f"{time:.6g} {volts:g}" for time, volts in points)

    def deck(self, sizes, pdk_root):
        corner = self.corner
        vdd = corner.vdd
        lines = [
            f"* {CELL} pre-layout write and hold, {self.name}",
            *models(pdk_root, corner.process, corner.temperature),
            f".include {kit_netlist(pdk_root)}",
            "",
            schematic(CELL, sizes).rstrip(),
            "",
            "* supplies of the cell, the drivers and the loads",
            f"vcell vpwr 0 {vdd:g}",
            f"vdrive vdrive 0 {vdd:g}",
            f"vload vload 0 {vdd:g}",
            "",
            "* clock and data through kit drivers",
            f"vclk clk_in 0 pulse(0 {vdd:g} {PERIOD / 2:.6g} {SLEW:.6g} {SLEW:.6g} "
            f"{PERIOD / 2 - SLEW:.6g} {PERIOD:.6g})",
            f"vd d_in 0 pwl({self.d_points()})",
            f"xclk clk_in 0 0 vdrive vdrive clk {KIT}__clkbuf_1",
            f"xd d_in 0 0 vdrive vdrive d {KIT}__buf_1",
            "",
            "* flip-flop and its load",
            f"xdut clk d 0 0 vpwr vpwr q qn {CELL}",
        ]
        lines += [f"xload{index} q 0 0 vload vload y{index} {KIT}__inv_1" for index in range(self.loads)]
        lines += [
            "",
            "* start opposite to the first write",
            f".ic v(q)={(1 - LEVELS[0]) * vdd:g} v(qn)={LEVELS[0] * vdd:g}",
            "",
            ".control",
            f"tran {STEP:.6g} {self.stop:.6g} 0 {STEP:.6g}",
            *open_block("prelayout"),
        ]
        lines += [f"meas tran {check.name} find v({check.net}) at={check.time:.6g}" for check in self.checks()]
        for window in self.windows():
            extreme = "min" if window.rail else "max"
            lines.append(f"meas tran {window.name} {extreme} v({window.net}) "
                         f"from={window.start:.6g} to={window.end:.6g}")
        lines += [*close_block("prelayout"), ".endc", ".end"]
        return "\n".join(lines) + "\n"


KIT_SCALE = Analysis("kit_scale", 100e-12, ("kit_current", "um_current"))


def kit_scale_deck(pdk_root):
    """Deck that compares the kit inv_1's NMOS, written w=650000u, with the same device written in um"""
    return "\n".join([
        "* kit width scale",
        *models(pdk_root, "tt", 25),
        f".include {kit_netlist(pdk_root)}",
        "vdd vdd 0 1.8",
        "va a 0 1.8",
        "vkit ykit 0 0.9",
        "vum yum 0 0.9",
        f"xkit a 0 0 vdd vdd ykit {KIT}__inv_1",
        "xum yum a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ".control",
        "tran 10p 100p",
        *open_block("kit_scale"),
        "meas tran kit_current find i(vkit) at=50p",
        "meas tran um_current find i(vum) at=50p",
        *close_block("kit_scale"),
        ".endc",
        ".end",
    ]) + "\n"


def check_kit_scale(folder, root):
    """Refuse a kit netlist whose u-suffixed widths don't read as um"""
    values = simulate(kit_scale_deck(root), folder, [KIT_SCALE])
    kit, um = values["kit_current"], values["um_current"]
    if not um or abs(kit - um) > 1e-6 * abs(um):
        raise SimulationError(f"kit inv_1 NMOS draws {kit:.4g} A against {um:.4g} A for w=0.65 l=0.15")
    return kit, um


def farthest(values, rail, vdd):
    """Pick the value farthest from its rail"""
    return max(values, key=lambda volts: abs(volts - rail * vdd))


def worst(excursions):
    """Pick the largest of (share, net, ...) excursions"""
    return max(excursions, key=lambda excursion: excursion[0])


@dataclass(frozen=True)
class Result:
    bench: Bench
    levels: dict  # (hold, net) to the volts farthest from the rail
    failures: tuple
    glitch: dict  # (level, edge) to (share of VDD, net)

    @property
    def passed(self):
        return not self.failures

    def worst_glitch(self):
        return worst([(share, net, level, edge) for (level, edge), (share, net) in self.glitch.items()])


def judge(bench, values):
    """Check every end-of-hold level against the limit and find the largest glitch"""
    vdd = bench.corner.vdd
    failures = []
    for check in bench.checks():
        volts = values[check.name]
        if check.level:
            good, limit = volts >= (1 - LIMIT) * vdd, f"at least {(1 - LIMIT) * vdd:.3f} V"
        else:
            good, limit = volts <= LIMIT * vdd, f"at most {LIMIT * vdd:.3f} V"
        if not good:
            failures.append(f"{check.name} = {in_volts(volts)} V, {limit}")

    # Keep each hold's level farthest from its rail
    levels = {}
    for hold in range(len(LEVELS)):
        for net in NET_NAMES:
            checks = [check for check in bench.checks() if check.name.startswith(f"{net}_h{hold}_")]
            levels[(hold, net)] = farthest([values[check.name] for check in checks], checks[0].level, vdd)

    # Keep the largest excursion of each stored level and edge
    glitch = {}
    for window in bench.windows():
        excursion = (abs(values[window.name] - window.rail * vdd) / vdd, window.net)
        key = (window.level, window.edge)
        glitch[key] = worst([glitch[key], excursion]) if key in glitch else excursion
    return Result(bench, levels, tuple(failures), glitch)


def default_workers():
    """Cores this process may use, at most four"""
    if hasattr(os, "sched_getaffinity"):
        cores = len(os.sched_getaffinity(0))
    else:
        cores = os.cpu_count() or 1
    return max(1, min(WORKERS, cores))


def run_bench(bench, sizes, folder, root):
    values = simulate(bench.deck(sizes, root), Path(folder) / bench.name, [bench.analysis()])
    return judge(bench, values)


def in_volts(value):
    """Volts to the mV, without a sign on zero"""
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def summary(result):
    """One progress line: verdict, each hold's Q and Q_N, largest glitch"""
    holds = " ".join(f"{in_volts(result.levels[(hold, 'q')])}/{in_volts(result.levels[(hold, 'qn')])}"
                     for hold in range(len(LEVELS)))
    share, net, level, edge = result.worst_glitch()
    verdict = "pass" if result.passed else "FAIL (" + "; ".join(result.failures) + ")"
    return (f"{result.bench.name}: {verdict}, Q/Q_N after {'-'.join(map(str, LEVELS))} {holds} V, "
            f"glitch {share:.1%} of VDD on {NET_NAMES[net]} after the {EDGE_NAMES[edge]} edge, {level} held")


def run_all(benches, sizes, folder, workers=None, progress=print):
    """Run benches in parallel, at most four ngspice processes at a time"""
    root = pdk_root()
    workers = max(1, min(workers or default_workers(), WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_bench, bench, sizes, folder, root) for bench in benches]
        results = []
        for future in futures:
            results.append(future.result())
            progress(summary(results[-1]))
    return results


def report(results, sizes, command):
    """Markdown report of the levels and glitches"""
    glitches = [result for result in results if result.bench.corner in GLITCH_CORNERS]
    glitches.sort(key=lambda result: (GLITCH_CORNERS.index(result.bench.corner), result.bench.loads))
    lines = [
        "# Starting widths of lullclock__saff_1",
        "",
        "This report shows that the widths in sizes/chosen.toml write and hold both levels of Q "
        "before layout, on the schematic. You can rebuild it with the command below.",
        "",
        "```",
        command,
        "```",
        "",
        "## Bench",
        "",
        "CLK is driven through the kit's clkbuf_1 and D through its buf_1, at "
        f"{1e-6 / PERIOD:g} MHz. Q drives {LOADS} kit inv_1 inputs at every corner, and one at the "
        f"glitch corners. The bench starts from Q = 0, set by .ic, and writes 1, 0 and 1, holding each "
        f"for {HOLD_CYCLES} cycles. At the end of each hold it reads Q and Q_N {-HIGH_CHECK * PERIOD * 1e9:g} ns "
        "before CLK falls and a quarter period after. A level passes when it is within "
        f"{LIMIT:.0%} of VDD of its rail. Only the runs with {LOADS} loads gate the result.",
        "",
        "| device | fingers | finger width (um) |",
        "| --- | --- | --- |",
    ]
    lines += [f"| {name} | {sizes[name].fingers} | {sizes[name].width:.2f} |" for name in LATCH]
    lines += [
        "",
        "The latch devices are listed. The others are in sizes/chosen.toml.",
        "",
        "## Levels",
        "",
        "Each cell gives Q / Q_N in V, the reading farthest from its rail at the end of the hold.",
        "",
        "| corner | VDD (V) | inv_1 loads | after 1 | after 0 | after 1 again | result |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for result in results:
        cells = [f"{in_volts(result.levels[(hold, 'q')])} / {in_volts(result.levels[(hold, 'qn')])}"
                 for hold in range(len(LEVELS))]
        verdict = "pass" if result.passed else "fail"
        lines.append(f"| {result.bench.corner.name} | {result.bench.corner.vdd:.2f} | {result.bench.loads} | "
                     + " | ".join(cells) + f" | {verdict} |")
    lines += [
        "",
        "## Glitch on a held level",
        "",
        "With D and Q held, each cell gives the largest excursion of Q or Q_N from its rail after the "
        "rising or the falling clock edge, as a share of VDD, and the net that made it. The glitch "
        f"bench after layout allows {LIMIT:.0%}.",
        "",
        "| corner | inv_1 loads | 1 held, rise | 1 held, fall | 0 held, rise | 0 held, fall |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for result in glitches:
        cells = []
        for level in (1, 0):
            for edge in ("rise", "fall"):
                share, net = result.glitch[(level, edge)]
                cells.append(f"{share:.1%} {NET_NAMES[net]}")
        lines.append(f"| {result.bench.corner.name} | {result.bench.loads} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m lullclock.prelayout",
                                     description="check that the flip-flop's widths write and hold before layout")
    parser.add_argument("--sizes", default="sizes/chosen.toml")
    parser.add_argument("--work", default="build/prelayout", help="folder that holds the run folders")
    parser.add_argument("--workers", type=int, default=default_workers(),
                        help="parallel ngspice runs, at most 4")
    parser.add_argument("--report", help="write the Markdown report here")
    args = parser.parse_args(argv)

    # Run four loads at every corner and one load where the glitch is reported
    benches = [Bench(corner) for corner in CORNERS] + [Bench(corner, 1) for corner in GLITCH_CORNERS]
    try:
        sizes = load_sizes(args.sizes, CELL)
        Path(args.work).mkdir(parents=True, exist_ok=True)
        folder = tempfile.mkdtemp(prefix="run-", dir=args.work)
        print(f"prelayout: {len(benches)} runs in {folder}")
        check_kit_scale(Path(folder) / "kit_scale", pdk_root())
        results = run_all(benches, sizes, folder, args.workers)
    except (SizesError, SimulationError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 2

    if args.report:
        command = " ".join(["python -m lullclock.prelayout", *argv])
        Path(args.report).write_text(report(results, sizes, command))
        print(f"prelayout: wrote {args.report}")
    failed = [result.bench.name for result in results if not result.passed and result.bench.loads == LOADS]
    if failed:
        print(f"prelayout: no write or hold at {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"prelayout: every corner writes and holds with {LOADS} inv_1 loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
