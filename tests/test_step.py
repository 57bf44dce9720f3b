"""Step bench tests: deck, reader and search"""

import os
import re
from pathlib import Path

import pytest

from lullclock import deck, step
from lullclock.ngspice import SimulationError, ToolError
from lullclock.spice import SpiceError
from lullclock.step import (BITS, LEVEL, PUSHOUT, RESOLUTION, BoundarySearch, Figures, Probe, Search, StepBench,
                            WrongOutput, energies_by_activity, judge_capture, lef_area, ratios)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "step"
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CELL = "lullclock__saff_1"
VDD = 1.8
CLOCK_TO_Q = 300e-12
LIMIT = (1 + PUSHOUT) * CLOCK_TO_Q
WINDOW = (-CLOCK_TO_Q, CLOCK_TO_Q)

# Captures that bisection would take to close the window on the resolution, ends included
BISECTION = 2 + 10


def kit_netlist():
    return deck.kit_netlist(deck.pdk_root())


@pytest.fixture(scope="module")
def bench():
    return StepBench(CELL, [SCHEMATIC, kit_netlist()], ["* models left out"], VDD)


def pushout(boundary, slope=1.0, wrong=None):
    """A capture whose clock-to-Q meets its limit at BOUNDARY and leaves it SLOPE ps for each ps of offset

    Clock-to-Q settles at its long-setup value far above the boundary, and Q is
    wrong below WRONG.
    """
    def capture(offset):
        if wrong is not None and offset < wrong:
            return Probe(offset, False, None, offset + 20e-12)
        late = max(LIMIT + slope * (boundary - offset), CLOCK_TO_Q)
        return Probe(offset, late <= LIMIT, late - LIMIT, offset + 20e-12)
    return capture


def run_search(capture, window=WINDOW, most=step.MOST_CAPTURES, start=0.0):
    walk = BoundarySearch(*window, start, most=most)
    while (offset := walk.next()) is not None:
        walk.add(capture(offset))
    return walk


CURVES = {
    "gentle": pushout(11.4e-12, 0.9),
    "steep": pushout(-99.3e-12, 14.0),
    "wrong near the boundary": pushout(237.2e-12, 0.8, wrong=230e-12),
    "wrong far below": pushout(-39.4e-12, 1.2, wrong=-200e-12),
    "near the window's top": pushout(290.4e-12, 1.0),
    "near the window's bottom": pushout(-291.7e-12, 3.0),
}


@pytest.mark.parametrize("curve", CURVES)
def test_search_closes_on_the_boundary(curve):
    walk = run_search(CURVES[curve])
    found = walk.result
    passing, failing = walk.ends()
    print(f"{curve}: least pass {found.offset * 1e12:.3f} ps, greatest fail {failing.offset * 1e12:.3f} ps, "
          f"{len(walk.probes)} captures")
    assert found.passed and not failing.passed
    assert 0 < found.offset - failing.offset <= RESOLUTION * (1 + 1e-6)
    assert found.pins == pytest.approx(found.offset + 20e-12)


@pytest.mark.parametrize("start", [-120e-12, 150e-12, 400e-12], ids=["below", "above", "past the window"])
def test_search_from_another_start_closes_on_the_same_boundary(start):
    walk = run_search(CURVES["wrong near the boundary"], start=start)
    print(f"from {start * 1e12:g} ps: first capture at {walk.probes[0].offset * 1e12:g} ps, "
          f"least pass {walk.result.offset * 1e12:.3f} ps in {len(walk.probes)} captures")
    assert walk.probes[0].offset == min(start, WINDOW[1])
    assert 237.2e-12 <= walk.result.offset <= 237.2e-12 + RESOLUTION


@pytest.mark.parametrize("curve", ["gentle", "steep"])
def test_search_takes_fewer_captures_than_bisection(curve):
    walk = run_search(CURVES[curve])
    print(f"{curve}: {len(walk.probes)} captures against bisection's {BISECTION}")
    assert len(walk.probes) < BISECTION


def test_search_passing_at_the_window_bottom_refused():
    print("a capture that passes at the bottom of the window")
    with pytest.raises(SimulationError, match="passes at -300 ps, the end of the search window"):
        run_search(pushout(-301e-12, 1.0))


def test_search_failing_at_the_window_top_refused():
    print("a capture that fails at the top of the window")
    with pytest.raises(SimulationError, match="fails at 300 ps, the end of the search window"):
        run_search(pushout(300.5e-12, 1.0))


def test_search_that_does_not_close_in_its_captures_refused():
    print("a search held to three captures")
    with pytest.raises(SimulationError, match="has not closed on 1 ps in 3 captures"):
        run_search(CURVES["gentle"], most=3)


def test_search_refuses_a_pass_below_a_fail():
    print("captures that pass at 10 ps and fail at 20 ps")
    walk = BoundarySearch(*WINDOW)
    walk.add(Probe(10e-12, True, -5e-12))
    with pytest.raises(SimulationError, match="pass at 10 ps and fail at 20 ps above it"):
        walk.add(Probe(20e-12, False, None))


def test_search_refuses_a_probe_taken_twice():
    print("a capture at 10 ps and one 0.01 ps from it")
    walk = BoundarySearch(*WINDOW)
    walk.add(Probe(10e-12, True, -5e-12))
    with pytest.raises(SimulationError, match="probed 10.01 ps twice"):
        walk.add(Probe(10.01e-12, True, -5e-12))


@pytest.mark.parametrize("width, done", [(1.0, True), (1.01, False)])
def test_search_closes_on_the_resolution_and_not_past_it(width, done):
    print(f"a bracket {width} ps wide")
    walk = BoundarySearch(*WINDOW)
    walk.add(Probe(0.0, False, 2e-12))
    walk.add(Probe(width * 1e-12, True, -1e-12))
    assert walk.done == done
    if not done:
        with pytest.raises(SimulationError, match="has not closed"):
            walk.result


def test_search_halves_a_bracket_just_wider_than_the_resolution():
    print("a fail at -30.5323 ps and a pass at -29.524 ps, the secant's root beside the fail")
    walk = BoundarySearch(*WINDOW)
    walk.add(Probe(0.0, True, -40e-12))
    walk.add(Probe(-29.524e-12, True, -0.5e-12))
    walk.add(Probe(-30.5323e-12, False, 0.6e-12))
    offset = walk.next()
    print(f"  next capture at {offset * 1e12:.4f} ps")
    assert offset == pytest.approx((-29.524e-12 - 30.5323e-12) / 2)


@pytest.mark.parametrize("order", ["pass first", "fail first"])
def test_search_ends_are_the_least_pass_and_greatest_fail(order):
    probes = [Probe(50e-12, True, -3e-12), Probe(40e-12, True, -1e-12), Probe(-50e-12, False, None),
              Probe(-10e-12, False, 6e-12)]
    walk = BoundarySearch(*WINDOW)
    for probe in (probes if order == "pass first" else probes[::-1]):
        walk.add(probe)
    passing, failing = walk.ends()
    assert (passing.offset, failing.offset) == (40e-12, -10e-12)


def captured(q, clock, q_cross, data=0.0, name="setup_rise_1"):
    """Printed measures of one capture"""
    return {f"{name}_q": q, f"{name}_clock": clock, f"{name}_q_cross": q_cross, f"{name}_data": data}


@pytest.mark.parametrize("search", [Search("setup", "rise"), Search("hold", "rise")], ids=lambda search: search.name)
def test_probe_reads_offset_at_the_pins(bench, search):
    values = captured(VDD * search.value, 6.5e-9, 6.5e-9 + CLOCK_TO_Q, data=6.47e-9)
    probe = bench.probe(values, "setup_rise_1", search, 25e-12, LIMIT)
    sign = 1 if search.kind == "setup" else -1
    print(f"{search.name}: D at the pins {probe.pins * 1e12:.1f} ps, {'pass' if probe.passed else 'fail'}")
    assert probe.passed
    assert probe.pins == pytest.approx(sign * 30e-12)
    assert probe.excess == pytest.approx(CLOCK_TO_Q - LIMIT)


def test_probe_of_a_wrong_q_has_no_clock_to_q(bench):
    values = captured(0.0, 6.5e-9, 0.0)
    probe = bench.probe(values, "setup_rise_1", Search("setup", "rise"), 0.0, LIMIT)
    assert not probe.passed and probe.excess is None


def test_probe_refuses_q_before_the_clock(bench):
    values = captured(VDD, 6.5e-9, 6.4e-9)
    with pytest.raises(SimulationError, match="Q crossed before CLK"):
        bench.probe(values, "setup_rise_1", Search("setup", "rise"), 0.0, LIMIT)


@pytest.mark.parametrize("value", [1, 0])
def test_capture_just_past_the_limit_fails(value):
    limit = (1 + PUSHOUT) * CLOCK_TO_Q
    q = VDD if value else 0.0
    print(f"capture of {value}: clock-to-Q at the limit and 0.001 ps past it")
    assert judge_capture(value, q, 0.0, limit, limit, VDD)
    assert not judge_capture(value, q, 0.0, limit + 1e-15, limit, VDD)


@pytest.mark.parametrize("value", [1, 0])
def test_capture_level_just_past_the_limit_fails(value):
    edge = (1 - LEVEL) * VDD if value else LEVEL * VDD
    step = 1e-4 * (-1 if value else 1)
    print(f"capture of {value}: Q at {edge:.3f} V and 0.1 mV past it")
    assert judge_capture(value, edge, 0.0, 1e-12, 1.0, VDD)
    assert not judge_capture(value, edge + step, 0.0, 1e-12, 1.0, VDD)


@pytest.mark.parametrize("pair", [(120.0, 95.0), (95.0, 120.0)])
def test_figures_take_the_larger_edge(pair):
    rise, fall = pair
    print(f"rise {rise} ps and fall {fall} ps")
    figures = Figures({"low": 1, "high": 3, "half": 4, "full": 5}, rise, fall, {"rise": rise, "fall": fall},
                      {"rise": rise, "fall": fall})
    assert figures.clk_q == figures.setup_time == figures.hold_time == 120.0
    assert figures.skew_tolerance == 95.0 - 120.0
    assert figures.energy_0 == 2


def test_ratios_divide_the_cell_by_its_reference():
    print("ratios of a cell with twice the reference's energy and 1.5 times its setup plus clock-to-Q")
    reference = Figures({"low": 10, "high": 30, "half": 40, "full": 50}, 300, 280, {"rise": 90, "fall": 100},
                        {"rise": -20, "fall": -30})
    cell = Figures({"low": 20, "high": 60, "half": 80, "full": 100}, 500, 550, {"rise": -10, "fall": 50},
                   {"rise": 150, "fall": 250})
    found = ratios(cell, reference)
    assert found == pytest.approx({"ratio_0": 2, "ratio_50": 2, "ratio_100": 2, "ratio_d_to_q": 1.5})


def energy_values(charges=(-1e-13, -2e-13, -3e-13, -4e-13)):
    """Printed measures of an energy run, Q right at every edge, one charge a counted cycle"""
    values = {f"energy_q_{index}": bit * VDD for index, bit in enumerate(BITS)}
    for index, charge in zip(step.COUNTED, charges):
        values.update({f"energy_charge_{supply}_{index}": charge / 3 for supply in step.SUPPLIES})
    return values


def test_energies_take_each_cycle_by_what_d_does(bench):
    print("counted cycles of 180, 360, 540 and 720 fJ: edges 2 and 4 change Q, 3 holds 1 and 5 holds 0")
    found = bench.energies(energy_values())
    assert found == pytest.approx({"low": 720, "high": 360, "half": 450, "full": 360})


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_energies_by_activity_in_both_orders(order):
    cycles = {2: 10.0, 3: 20.0, 4: 30.0, 5: 40.0} if order == "rising" else {2: 40.0, 3: 30.0, 4: 20.0, 5: 10.0}
    found = energies_by_activity(cycles)
    print(f"{order}: {found}")
    assert found["high"] == cycles[3] and found["low"] == cycles[5]
    assert found["full"] == (cycles[2] + cycles[4]) / 2
    assert found["half"] == sum(cycles.values()) / 4


def test_wrong_q_in_the_energy_run_refused(bench):
    values = energy_values()
    values["energy_q_3"] = (1 - LEVEL) * VDD - 0.01
    print("energy run: Q just below 90% of VDD after edge 3, which writes 1")
    with pytest.raises(WrongOutput, match="after edge 3, which writes 1"):
        bench.energies(values)


def test_energy_run_has_its_activity():
    changes = sum(BITS[index] != BITS[index - 1] for index in step.COUNTED)
    print(f"bits {''.join(map(str, BITS))}: {changes} changes of Q in {step.CYCLES} counted cycles")
    assert changes == step.CYCLES / 2
    assert {BITS[index] for index in step.COUNTED if BITS[index] == BITS[index - 1]} == {0, 1}
    assert {BITS[index] - BITS[index - 1] for index in step.TIMED} == {1, -1}


def test_deck_asks_what_the_reader_reads(bench):
    print("measure names in the energy run and a capture against their analyses")
    times = step.Timeline(0.5e-9, 6.5e-9, 7.5e-9)
    for lines, analysis in ((bench.energy_lines(), bench.energy_analysis()),
                            (bench.capture_lines("hold_fall_3", Search("hold", "fall"), 10e-12, times),
                             bench.capture_analysis("hold_fall_3", times))):
        text = "\n".join(lines)
        asked = set(re.findall(r"^\s*meas tran (\w+)", text, re.MULTILINE))
        asked |= set(re.findall(r"^\s*print (\w+)", text, re.MULTILINE))
        assert asked == set(analysis.names)
        assert text.count("\ntran ") == 1
    circuit = "\n".join(bench.circuit())
    assert ".ic v(q)=0 v(q_n)=1.8" in circuit
    assert "uic" not in circuit.lower()


def test_capture_times_grow_with_the_clock_to_q(bench):
    quick = bench.timeline({"rise": 300e-12, "fall": 400e-12}, 440e-12)
    slow = bench.timeline({"rise": 600e-12, "fall": 800e-12}, 880e-12)
    print(f"captured edge at {quick.edge * 1e9:.2f} and {slow.edge * 1e9:.2f} ns, "
          f"Q read {(quick.read - quick.edge) * 1e9:.2f} and {(slow.read - slow.edge) * 1e9:.2f} ns after it")
    assert quick.edge - quick.first == pytest.approx(step.FIRST_HIGH + step.PERIOD / 2)
    assert slow.edge - slow.first == pytest.approx(1.6e-9 + step.PERIOD / 2)
    assert quick.read - quick.edge == pytest.approx(step.CAPTURE_READ)
    assert slow.read - slow.edge == pytest.approx(1.76e-9)


def test_missing_netlist_refused(tmp_path):
    print("netlist that does not exist")
    with pytest.raises(SpiceError, match="no such file"):
        StepBench(CELL, [tmp_path / "absent.spice", kit_netlist()], [], VDD)


def test_garbled_netlist_refused():
    print("netlist with a line of noise")
    with pytest.raises(SpiceError, match="unreadable line"):
        StepBench(CELL, [CASES / "garbled.spice", kit_netlist()], [], VDD)


def test_netlist_without_the_cell_refused():
    print("netlists without the flip-flop")
    with pytest.raises(SpiceError, match="no subcircuit lullclock__saff_1"):
        StepBench(CELL, [kit_netlist()], [], VDD)


def test_cell_with_a_port_the_bench_cannot_drive_refused():
    print("a flip-flop with a reset the bench does not drive")
    with pytest.raises(SpiceError, match="has ports"):
        StepBench("sky130_fd_sc_hd__dfrtp_1", [kit_netlist()], [], VDD)


def test_early_stop_refused(tmp_path):
    print("energy run with a fixture that makes ngspice give up at 5 ns")
    fixture = (CASES / "timestep_too_small.sp").read_text().splitlines()
    bench = StepBench(CELL, [SCHEMATIC, kit_netlist()], step.models(deck.pdk_root(), "tt", 25), VDD, fixture)
    with pytest.raises(SimulationError) as caught:
        bench.measure_energies(tmp_path / "run")
    message = str(caught.value)
    print(f"  refused: {message[:200]}")
    assert "energy stopped at 5e-09 s" in message
    assert "Timestep too small" in message


def test_missing_ngspice_is_a_tool_error(bench, tmp_path, monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice not found"):
        bench.measure(tmp_path / "run")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    print("command line with a netlist that does not exist")
    code = step.main([CELL, "--netlist", str(tmp_path / "absent.spice"), "--header", "x", "--work", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "no such file" in captured.err
    assert " = " not in captured.out


def test_lef_area_reads_size():
    lef = ROOT / "lef" / f"{CELL}.lef"
    print(f"area of {CELL} from {lef.name}, 19 sites of 0.46 um")
    assert lef_area([lef], CELL) == pytest.approx(19 * 0.46 * 2.72)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    print("area of dfxtp_1 from the kit's LEF, 16 sites of 0.46 um")
    assert lef_area([lef, kit], "sky130_fd_sc_hd__dfxtp_1") == pytest.approx(16 * 0.46 * 2.72)


@pytest.mark.parametrize("case, words", [
    ("MACRO other\n  SIZE 1 BY 2.72 ;\nEND other\n", "no MACRO"),
    (f"MACRO {CELL}\n  CLASS CORE ;\nEND {CELL}\n", "has no SIZE"),
    (f"MACRO {CELL}\n  SIZE 9.2.0 BY 2.72 ;\nEND {CELL}\n", "can't read SIZE"),
    (f"MACRO {CELL}\n  SIZE 0 BY 2.72 ;\nEND {CELL}\n", "SIZE 0.0 BY"),
], ids=["other macro", "no size", "garbled size", "zero size"])
def test_lef_area_refuses(tmp_path, case, words):
    print(f"LEF case: {words}")
    path = tmp_path / "case.lef"
    path.write_text(case)
    with pytest.raises(SpiceError, match=words):
        lef_area([path], CELL)
