"""Pre-layout bench parser and checker tests"""

from pathlib import Path

import pytest

from lullclock import prelayout
from lullclock.prelayout import (BEGIN, END, LIMIT, Bench, SimulationError, check_run, farthest, judge,
                                 parse_measures, simulate, worst)
from lullclock.sizes import load_sizes

CASES = Path(__file__).parent / "cases" / "prelayout"
CHOSEN = Path(__file__).parents[1] / "sizes" / "chosen.toml"
BENCH = Bench(prelayout.REQUIRED[0])
VDD = BENCH.corner.vdd


def output(lines):
    return "\n".join(["Circuit: * case", BEGIN, *lines, END, "Note: Simulation executed from .control section"])


def rails():
    """Measures of a bench that writes and holds perfectly"""
    values = {"final_time": BENCH.stop}
    values.update({check.name: check.level * VDD for check in BENCH.checks()})
    values.update({window.name: window.rail * VDD for window in BENCH.windows()})
    return values


def refused(text, names, *words, returncode=0, stop=1e-9):
    with pytest.raises(SimulationError) as caught:
        check_run(text, returncode, names, stop)
    message = str(caught.value)
    print(f"  refused: {message}")
    for word in words:
        assert word in message, f"{word!r} not in: {message}"


def test_measures_read():
    print("read a whole block")
    text = output(["final_time = 1.000000e-09", "a                   =  9.000000e-01",
                   "b                   = -2.500000e-03 at=  1.000000e-10", ""])
    values = parse_measures(text, ["final_time", "a", "b"])
    assert values == {"final_time": 1e-9, "a": 0.9, "b": -2.5e-3}


def test_garbled_line_refused():
    print("garbled measure line")
    text = output(["final_time = 1.000000e-09", "a                   =  9.00000oe-01"])
    refused(text, ["final_time", "a"], "unparsed")


def test_stray_line_refused():
    print("failed measure line inside the block")
    text = output(["final_time = 1.000000e-09", "a = 9.000000e-01", " meas tran b find v(q) at=5n failed!"])
    refused(text, ["final_time", "a", "b"], "unparsed")


def test_missing_measure_refused():
    print("measure asked for and not printed")
    text = output(["final_time = 1.000000e-09", "a = 9.000000e-01"])
    refused(text, ["final_time", "a", "b"], "missing measures b")


def test_twice_printed_refused():
    print("measure printed twice")
    text = output(["final_time = 1.000000e-09", "a = 9.000000e-01", "a = 9.000000e-01"])
    refused(text, ["final_time", "a"], "printed twice")


def test_unasked_measure_refused():
    print("measure not asked for")
    text = output(["final_time = 1.000000e-09", "a = 9.000000e-01", "c = 1.0"])
    refused(text, ["final_time", "a"], "not asked")


def test_missing_block_refused():
    print("no measure block")
    refused("Error: unknown subckt: xdut\n", ["final_time"], "no whole measure block", "unknown subckt")


def test_early_stop_refused_on_a_clean_exit():
    print("final time short of the stop time, exit status 0")
    text = output(["final_time = 5.000000e-09", "a = 9.000000e-01"])
    refused(text, ["final_time", "a"], "stopped at 5e-09 s", stop=10e-9)


def test_error_exit_refused():
    print("error exit with every measure printed")
    text = output(["final_time = 1.000000e-09"]) + "\nError: something broke"
    refused(text, ["final_time"], "exited with 1", "something broke", returncode=1)


def test_timestep_too_small_refused(tmp_path):
    print("committed deck that stops with Timestep too small")
    deck = (CASES / "timestep_too_small.cir").read_text()
    with pytest.raises(SimulationError) as caught:
        simulate(deck, tmp_path / "run", ["final_time", "x_early", "x_late"], 10e-9)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "stopped at 5e-09 s" in message
    assert "Timestep too small" in message


def test_missing_ngspice_refused(tmp_path, monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        simulate(output([]), tmp_path / "run", ["final_time"], 1e-9)
    with pytest.raises(SimulationError, match="ngspice not found"):
        prelayout.run_bench(BENCH, load_sizes(CHOSEN, prelayout.CELL), tmp_path, "$PDK_ROOT")


def test_wrong_pdk_root_refused(tmp_path, monkeypatch):
    print("PDK_ROOT without sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="has no"):
        prelayout.run_all([BENCH], load_sizes(CHOSEN, prelayout.CELL), tmp_path)


def test_rails_pass():
    print("every level on its rail")
    result = judge(BENCH, rails())
    assert result.passed, result.failures
    assert result.worst_glitch()[0] == 0


@pytest.mark.parametrize("net", ["q", "qn"])
@pytest.mark.parametrize("level", [1, 0])
def test_level_past_limit_fails(net, level):
    check = next(check for check in BENCH.checks() if check.net == net and check.level == level)
    edge = (1 - LIMIT) * VDD if level else LIMIT * VDD
    step = 1e-4 * (-1 if level else 1)
    for volts, good in ((edge - step, True), (edge + step, False)):
        print(f"{check.name} at {volts:.4f} V, expected {'pass' if good else 'fail'}")
        values = rails()
        values[check.name] = volts
        result = judge(BENCH, values)
        assert result.passed == good, result.failures
        if not good:
            assert check.name in result.failures[0]


@pytest.mark.parametrize("pair", [(1.70, 1.75), (1.75, 1.70)])
def test_farthest_picks_either_order(pair):
    print(f"level farthest from 1.80 V in {pair}")
    assert farthest(list(pair), 1, 1.80) == 1.70
    print(f"level farthest from 0 V in {pair}")
    assert farthest(list(pair), 0, 1.80) == 1.75


@pytest.mark.parametrize("pair", [((0.02, "q"), (0.05, "qn")), ((0.05, "qn"), (0.02, "q"))])
def test_worst_picks_either_order(pair):
    print(f"largest excursion of {pair}")
    assert worst(list(pair)) == (0.05, "qn")


@pytest.mark.parametrize("bigger", ["q", "qn"])
def test_glitch_keeps_the_larger_net(bigger):
    print(f"held 1, rising edge, larger dip on {bigger}")
    values = rails()
    for window in BENCH.windows():
        if window.name.endswith("_h0_c1_rise"):
            share = 0.08 if window.net == bigger else 0.03
            values[window.name] = (window.rail * VDD) + (-share if window.rail else share) * VDD
    result = judge(BENCH, values)
    share, net = result.glitch[(1, "rise")]
    assert net == bigger
    assert share == pytest.approx(0.08)
    assert result.worst_glitch()[:2] == (share, bigger)


def test_level_held_farthest_from_rail_reported():
    print("low-phase dip kept over the high-phase reading")
    values = rails()
    values["q_h0_low"] = 1.75
    result = judge(BENCH, values)
    assert result.levels[(0, "q")] == 1.75
    values["q_h0_low"], values["q_h0_high"] = values["q_h0_high"], 1.75
    assert judge(BENCH, values).levels[(0, "q")] == 1.75


def test_deck_starts_from_a_written_state():
    print("deck of the tt bench")
    deck = BENCH.deck(load_sizes(CHOSEN, prelayout.CELL), "$PDK_ROOT")
    lines = deck.lower().splitlines()
    assert any(line.startswith(".ic v(q)=0 v(qn)=1.8") for line in lines)
    assert not any("uic" in line for line in lines)
    assert not any(line.split()[:1] in (["op"], [".op"]) for line in lines)
    assert sum(line.startswith("xload") for line in lines) == 4
    assert any(line.startswith(".subckt lullclock__saff_1 ") for line in lines)
    assert "num_threads=1" in prelayout.SPICEINIT


def test_deck_asks_every_measure():
    print("every measure named once in the deck")
    deck = BENCH.deck(load_sizes(CHOSEN, prelayout.CELL), "$PDK_ROOT")
    asked = [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")]
    assert sorted(asked + ["final_time"]) == sorted(BENCH.names())
    assert len(set(asked)) == len(asked)
