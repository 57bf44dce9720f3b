"""Characterisation against second measurements, on the extracted flip-flop"""

import subprocess
import sys
from pathlib import Path

import pytest

from lullclock import characterise, extract, liberty
from lullclock.characterise import Bench, Captures, Corner, Search, Timing
from lullclock.deck import close_block, number, open_block
from lullclock.ngspice import Analysis, Session, simulate

ROOT = Path(__file__).resolve().parents[1]
CELL = "lullclock__saff_1"
TT = Corner("tt", "tt", 1.8, 25)
LIBRARY = ROOT / "lib" / "lullclock__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The committed schematic drawn and extracted as signoff extract does"""
    folder = tmp_path_factory.mktemp("extract")
    (folder / "cells").mkdir()
    (folder / "cells" / f"{CELL}.spice").write_text((ROOT / "cells" / f"{CELL}.spice").read_text())
    print("drawing the flip-flop")
    subprocess.run([sys.executable, "-m", "lullclock.cli", "layout", CELL, "--schematic",
                    str(folder / "cells" / f"{CELL}.spice"), "-o", str(folder / "build" / "gds" / f"{CELL}.gds"),
                    "--report", str(folder / "layout.txt")], check=True, cwd=ROOT)
    extract.prepare(folder, CELL, "the characterisation tests", ROOT)
    print("extracting it")
    found = extract.extract(folder, [CELL])
    assert found.outcome == "match", found.detail
    return found.netlist


@pytest.fixture(scope="module")
def cell():
    return liberty.read(LIBRARY).one("cell", CELL)


@pytest.fixture(scope="module")
def bench(netlist):
    return Bench(CELL, [netlist], TT)


def constraint(cell, pin, kind, group, i=0, j=0):
    timing = [found for found in cell.one("pin", pin).find("timing") if found.attributes["timing_type"] == kind]
    indices, rows = liberty.table(timing[0].one(group))
    return rows[i][j] if len(indices) == 2 else rows[i], indices


def test_internal_power_against_the_hand_cv2_of_the_load(cell):
    """Q's table less CV2 per edge: the supply energy between two loads grows by about dC V2"""
    power = cell.one("pin", "Q").one("internal_power")
    (slews, loads), rise = liberty.table(power.one("rise_power"))
    _, fall = liberty.table(power.one("fall_power"))
    vdd = 1.8
    small, large = rise[0][0] + fall[0][0], rise[0][-1] + fall[0][-1]
    hand = (loads[-1] - loads[0]) * vdd ** 2
    table = (large + loads[-1] * vdd ** 2) - (small + loads[0] * vdd ** 2)
    print(f"rise plus fall from {loads[0]} to {loads[-1]} pF: supply energy grows {table * 1e3:.1f} fJ, "
          f"hand dC V2 {hand * 1e3:.1f} fJ")

    # Leaving the load's energy in, or taking it out twice, is off by a whole dC V2
    assert 0.75 * hand < table < 1.5 * hand


def test_setup_search_agrees_with_a_sweep(bench, cell):
    value, (clock_slews, data_slews) = constraint(cell, "D", "setup_rising", "rise_constraint")
    search = Search("setup", clock_slews[0], data_slews[0], edge="rise", load=0.0005, side=0.0005)
    offsets = [(value + delta) * 1e-9 for delta in (-0.010, -0.002, 0.002, 0.010)]
    capture = Captures(bench, search)
    run = capture.sweep(offsets)
    values = simulate(bench.deck("setup sweep", [run]), bench_folder(bench, "setup"), run.analyses)
    passed = capture.swept(values, offsets)
    print(f"setup {value * 1e3:.2f} ps in Liberty; sweep at -10, -2, +2, +10 ps: {passed}")
    assert passed == [False, False, True, True]


# An ordinary clock cycle before each clocked capture: a first edge writes the other bit, CLK stays
# high 5 ns, then low 10 ns before the captured edge
CYCLE_HIGH = 5e-9
CYCLE_LOW = 10e-9
CYCLE_FIRST = 1e-9
CYCLE_STEP = 10e-12
CYCLE_HALVINGS = 13


class ClockedSetup:
    """Setup captures of D rising after an ordinary clock cycle, one ngspice session for them all

    The session starts from a stored 1, so that the first edge writes a 0 and the
    captured edge writes a 1. Slews are 20% to 80%, and offsets run between the
    ramps' 50% points.
    """

    def __init__(self, bench, slew, folder):
        self.vdd = bench.vdd
        self.ramp = slew / 0.6
        self.first = CYCLE_FIRST + self.ramp / 2
        self.edge = self.first + CYCLE_HIGH + CYCLE_LOW
        self.count = 0
        vdd = number(self.vdd)
        circuit = bench.prologue("setup captures after a clock cycle") + [
            ".option klu method=gear reltol=1e-4", f"vp vp 0 {vdd}", "vclk clk 0 pwl(0 0 1 0)",
            "vd d 0 pwl(0 0 1 0)", bench.dut("dut", "clk", "d", "vp", "q", "q_n"), "cq q 0 0.5f", "cqn q_n 0 0.5f",
            f".ic v(q)={vdd} v(q_n)=0", ".end"]
        self.session = Session("\n".join(circuit) + "\n", folder)

    def clock_to_q(self, offset):
        """Clock-to-Q in s of the capture with D rising OFFSET before the captured edge, or None where Q stays 0"""
        vdd, ramp, edge = self.vdd, self.ramp, self.edge
        self.count += 1
        name = f"capture_{self.count}"
        clock = [(0, 0), (self.first - ramp / 2, 0), (self.first + ramp / 2, vdd),
                 (self.first + CYCLE_HIGH - ramp / 2, vdd), (self.first + CYCLE_HIGH + ramp / 2, 0),
                 (edge - ramp / 2, 0), (edge + ramp / 2, vdd)]
        data = [(0, 0), (edge - offset - ramp / 2, 0), (edge - offset + ramp / 2, vdd)]
        stop = edge + 4e-9
        text = lambda points: " ".join(f"{number(t)} {number(v)}" for t, v in points)
        lines = [f"alter @vclk[pwl] = [ {text(clock)} ]", f"alter @vd[pwl] = [ {text(data)} ]",
                 f"tran {number(CYCLE_STEP / 10)} {number(stop)} 0 {number(CYCLE_STEP)}", *open_block(name),
                 f"meas tran {name}_q find v(q) at={number(stop - CYCLE_STEP)}",
                 f"meas tran {name}_clock when v(clk)={number(vdd / 2)} rise=1 from={number(edge - ramp)}",
                 f"if {name}_q >= {number(0.9 * vdd)}",
                 f"  meas tran {name}_cross when v(q)={number(vdd / 2)} rise=LAST from={number(edge - ramp)}",
                 "else", f"  let {name}_cross = 0", f"  print {name}_cross", "end", *close_block(name), "destroy all"]
        values = self.session.run(lines, [Analysis(name, stop, (f"{name}_q", f"{name}_clock", f"{name}_cross"))])
        if values[f"{name}_q"] < 0.9 * self.vdd:
            return None
        return values[f"{name}_cross"] - values[f"{name}_clock"]

    def setup(self, low, high):
        """The README's rule: the least offset at which Q is right and clock-to-Q is within 10% of its value
        with D risen halfway through the low phase"""
        reference = self.clock_to_q(CYCLE_LOW / 2)
        assert reference is not None, "the reference capture did not write a 1"
        limit = 1.1 * reference
        passes = lambda offset: (lambda delay: delay is not None and delay <= limit)(self.clock_to_q(offset))
        assert not passes(low) and passes(high), "the search window does not hold the setup"
        for _ in range(CYCLE_HALVINGS):
            middle = (low + high) / 2
            if passes(middle):
                high = middle
            else:
                low = middle
        return reference, high


def test_setup_after_a_clock_cycle(bench, cell):
    """The tt setup entry at 0.5 ns CLK and D slews, D rising, by the README's rule after an ordinary cycle"""
    _, (clock_slews, data_slews) = constraint(cell, "D", "setup_rising", "rise_constraint")
    i, j = clock_slews.index(0.5), data_slews.index(0.5)
    table, _ = constraint(cell, "D", "setup_rising", "rise_constraint", i, j)
    print("searching the setup of D rising after a clock cycle, 0.5 ns slews")
    captures = ClockedSetup(bench, 0.5e-9, bench_folder(bench, "clocked_setup"))
    with captures.session:
        reference, setup = captures.setup(-1e-9, 1e-9)
    error = table - setup * 1e9
    print(f"clock-to-Q with D long before {reference * 1e12:.1f} ps; setup {setup * 1e12:.1f} ps by the rule, "
          f"{table * 1e3:.1f} ps in Liberty, off by {error * 1e3:+.1f} ps")
    assert abs(error) <= max(0.05 * setup * 1e9, 2e-3)


def test_pulse_search_agrees_with_a_sweep(bench, cell):
    value, (slews,) = constraint(cell, "CLK", "min_pulse_width", "rise_constraint")
    largest = cell.one("pin", "Q").number("max_capacitance")
    offsets = [(value + delta) * 1e-9 for delta in (-0.010, 0.002)]
    runs, captures = [], []
    for bit in (0, 1):
        capture = Captures(bench, Search("high", slews[0], slews[0], value=bit, load=largest, side=0.0005))
        captures.append(capture)
        runs.append(capture.sweep(offsets))
    values = simulate(bench.deck("pulse sweep", runs), bench_folder(bench, "pulse"),
                      [analysis for run in runs for analysis in run.analyses])
    found = [capture.swept(values, offsets) for capture in captures]
    print(f"high pulse {value * 1e3:.1f} ps in Liberty at {largest} pF; captures of 0 and 1 at -10 and +2 ps: {found}")

    # The worse data value fails just short of the width, and both pass just past it
    assert [result[1] for result in found] == [True, True]
    assert not all(result[0] for result in found)


def test_leakage_agrees_with_a_transient_from_the_other_state(bench, cell):
    """!CLK&!D&Q written from a stored 0 by a clock edge, then held, against the operating point"""
    table = {group.attributes["when"].strip('"'): float(group.attributes["value"])
             for group in cell.find("leakage_power")}["!CLK&!D&Q"]
    vdd = number(1.8)
    lines = bench.prologue("leakage transient") + [
        ".option klu method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15",
        f"vp vp 0 {vdd}", f"vclk clk 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)",
        f"vd d 0 pwl(0 {vdd} 4n {vdd} 4.02n 0)", bench.dut("dut", "clk", "d", "vp", "q", "q_n"),
        "cq q 0 0.5f", "cqn q_n 0 0.5f", f".ic v(q)=0 v(q_n)={vdd}",
        ".control", "save v(q) i(vp) i(vclk) i(vd)", "tran 1n 50u 0 100n", 'echo "lullclock hold begin"',
        "let hold_final_time = time[length(time) - 1]", "print hold_final_time",
        "meas tran hold_q find v(q) at=49u",
        f"meas tran hold_charge integ i(vp) from=40u to=50u", 'echo "lullclock hold end"', ".endc", ".end"]
    values = simulate("\n".join(lines) + "\n", bench_folder(bench, "leakage"),
                      [Analysis("hold", 50e-6, ("hold_q", "hold_charge"))])
    assert values["hold_q"] > 1.7
    transient = -1.8 * values["hold_charge"] / 10e-6 * 1e9
    print(f"!CLK&!D&Q: operating point {table * 1e3:.2f} pW, transient {transient * 1e3:.2f} pW")
    assert 0.8 < transient / table < 1.25


def test_q_n_table_off_at_q_smallest_and_largest_loads(bench, cell):
    """Design review R17: Q_N's table holds Q at the smallest load; measure it at the largest too"""
    timing = cell.one("pin", "Q_N").one("timing")
    (slews, loads), rise = liberty.table(timing.one("cell_rise"))
    _, fall = liberty.table(timing.one("cell_fall"))
    largest = cell.one("pin", "Q").number("max_capacitance")
    i = slews.index(min(slews, key=lambda slew: abs(slew - 0.05)))
    j = loads.index(min(loads, key=lambda load: abs(load - 0.009)))
    runs = [Timing(bench, slews[i], q_load, loads[j], characterise.CAPTURES) for q_load in (loads[0], largest)]
    values = simulate(bench.deck("Q_N against Q's load", [run.run() for run in runs]), bench_folder(bench, "q_n"),
                      [analysis for run in runs for analysis in run.run().analyses])
    for run in runs:
        times, _, _ = run.read(values)
        for edge, table in (("rise", rise), ("fall", fall)):
            measured = times[("q_n", edge)][0]
            error = (table[i][j] - measured) / measured
            print(f"Q_N {edge} at slew {slews[i]} ns, Q_N {loads[j]} pF, Q {run.q_load} pF: table "
                  f"{table[i][j] * 1e3:.1f} ps, ngspice {measured * 1e3:.1f} ps, table off by {error:+.1%}")
            if run.q_load == loads[0]:
                assert abs(error) < 0.05
            else:
                assert error < -0.2


def bench_folder(bench, name):
    return Path(bench.netlists[0]).parents[2] / "runs" / name
