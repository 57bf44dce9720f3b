"""Step bench tests: deck, reader and search"""

import os
import re
from pathlib import Path

import pytest

from lullclock import deck, step
from lullclock.ngspice import SimulationError, ToolError
from lullclock.spice import SpiceError
from lullclock.step import (LEVEL, PUSHOUT, SEARCH_STEPS, WINDOW, Figures, Search, StepBench, WrongOutput,
                            judge_capture, lef_area, ratios)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "step"
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CELL = "lullclock__saff_1"
VDD = 1.8
CLOCK_TO_Q = 300e-12


def kit_netlist():
    return deck.kit_netlist(deck.pdk_root())


@pytest.fixture(scope="module")
def bench():
    return StepBench(CELL, [SCHEMATIC, kit_netlist()], ["* models left out"], VDD)


def capture(values, name, value, offset, passed, pin_offset=0.0, slow=False):
    """Printed measures of one capture, right or wrong, in time or late"""
    clock = 15.2e-9
    values[f"{name}_offset"] = offset
    values[f"{name}_q"] = (VDD if value else 0.0) if passed or slow else (0.0 if value else VDD)
    values[f"{name}_clock"] = clock
    values[f"{name}_data"] = clock - pin_offset
    values[f"{name}_q_cross"] = clock + CLOCK_TO_Q * (1.5 if slow else 1.0) if passed or slow else 0.0
    values[f"{name}_pass"] = float(passed)


def search_values(search, boundary):
    """Printed measures of a search whose captures pass at source offsets of BOUNDARY and above"""
    values = {}
    capture(values, search.reference, search.value, 2.5e-9, True)
    for end, offset in (("low", WINDOW[0]), ("high", WINDOW[1])):
        capture(values, f"{search.name}_{end}", search.value, offset, offset >= boundary, offset + 20e-12)
    low, high = WINDOW
    for index in range(1, SEARCH_STEPS + 1):
        offset = (low + high) / 2
        passed = offset >= boundary
        capture(values, f"{search.name}_{index}", search.value, offset, passed, offset + 20e-12, slow=not passed)
        low, high = (low, offset) if passed else (offset, high)
    return values


SETUP = Search("setup", "rise")
HOLD = Search("hold", "fall")


@pytest.mark.parametrize("search", [SETUP, HOLD, Search("setup", "fall"), Search("hold", "rise")],
                         ids=lambda search: search.name)
def test_search_ends_on_the_first_passing_offset(bench, search):
    boundary = 36.5e-12
    print(f"{search.name}: captures pass from {boundary * 1e12:g} ps at the source")
    values = search_values(search, boundary)
    found = bench.search_result(values, search)
    print(f"  result {found:.2f} ps at the pins")
    sign = 1 if search.kind == "setup" else -1
    assert found == pytest.approx(sign * (37 + 20))


def test_search_window_below_refused(bench):
    print("a setup that passes at the window's low end")
    values = search_values(SETUP, WINDOW[0])
    with pytest.raises(SimulationError, match="below the search window"):
        bench.search_result(values, SETUP)


def test_search_window_above_refused(bench):
    print("a setup that fails at the window's high end")
    values = search_values(SETUP, WINDOW[1] + 1e-12)
    with pytest.raises(SimulationError, match="above the search window"):
        bench.search_result(values, SETUP)


def test_search_step_off_halfway_refused(bench):
    print("a step that ran at an offset the halving does not give")
    values = search_values(SETUP, 36.5e-12)
    values[f"{SETUP.name}_4_offset"] += 1e-12
    with pytest.raises(SimulationError, match="not halfway"):
        bench.search_result(values, SETUP)


def test_search_flag_against_the_reader_refused(bench):
    print("a pass flag that the printed clock-to-Q contradicts")
    values = search_values(SETUP, 36.5e-12)
    name = f"{SETUP.name}_1"
    values[f"{name}_pass"] = 1.0 - values[f"{name}_pass"]
    with pytest.raises(SimulationError, match="the deck judged"):
        bench.search_result(values, SETUP)


def test_search_flag_within_print_resolution_kept(bench):
    print("a late capture 0.01 ps past the limit that the deck passed, within the printed digits")
    values = search_values(SETUP, 36.5e-12)
    name = f"{SETUP.name}_2"
    limit = (1 + PUSHOUT) * CLOCK_TO_Q
    values[f"{name}_q"] = VDD
    values[f"{name}_q_cross"] = values[f"{name}_clock"] + limit + 0.01e-12
    assert values[f"{name}_pass"] == 1.0
    bench.search_result(values, SETUP)


def test_search_reference_wrong_refused(bench):
    print("a long-setup capture that wrote the wrong value")
    values = search_values(SETUP, 36.5e-12)
    values["capture_one_q"] = 0.0
    with pytest.raises(WrongOutput, match="capture_one"):
        bench.search_result(values, SETUP)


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


def test_wrong_q_in_an_energy_run_refused(bench):
    pattern = step.PATTERNS[2]
    print(f"energy run {pattern.name}: Q left low after edge 6, which writes {pattern.bit(6)}")
    values = {f"energy_half_q_{index}": pattern.bit(index) * VDD for index in range(step.WARMUP + step.CYCLES)}
    values.update({f"energy_half_charge_{supply}": -1e-13 for supply in ("cell", "clock", "data")})
    assert bench.energy(values, pattern) == pytest.approx(1.8 * 3e-13 / step.CYCLES * 1e15)
    values["energy_half_q_6"] = LEVEL * VDD + 0.01
    with pytest.raises(WrongOutput, match="after edge 6"):
        bench.energy(values, pattern)


def test_patterns_have_their_activity():
    edges = range(step.WARMUP, step.WARMUP + step.CYCLES)
    for pattern, changes in zip(step.PATTERNS, (0, 0, 8, 16)):
        bits = [pattern.bit(index) for index in range(step.WARMUP + step.CYCLES)]
        counted = sum(bits[index] != bits[index - 1] for index in edges)
        print(f"{pattern.name}: {''.join(map(str, bits))}, {counted} changes of Q in the window")
        assert counted == changes
    assert step.PATTERNS[0].bit(5) == 0 and step.PATTERNS[1].bit(5) == 1


def test_deck_asks_what_the_reader_reads(bench):
    print("measure names in the deck against the analyses")
    text = bench.deck()
    asked = set(re.findall(r"^\s*meas tran (\w+)", text, re.MULTILINE))
    asked |= set(re.findall(r"^\s*print (\w+)", text, re.MULTILINE))
    expected = {name for analysis in bench.analyses() for name in analysis.names}
    assert asked == expected
    assert text.count("\ntran ") == len(bench.analyses())
    assert ".ic v(q)=0 v(q_n)=1.8" in text
    assert "uic" not in text.lower()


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
        bench.run(tmp_path / "run", patterns=step.PATTERNS[:1], searches=())
    message = str(caught.value)
    print(f"  refused: {message[:200]}")
    assert "energy_low stopped at 5e-09 s" in message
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
