"""Characterisation against second measurements, on the extracted flip-flop"""

import subprocess
import sys
from pathlib import Path

import pytest

from lullclock import characterise, extract, liberty
from lullclock.characterise import Bench, Captures, Corner, Search, Timing
from lullclock.deck import number
from lullclock.ngspice import Analysis, simulate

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
