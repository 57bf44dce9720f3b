"""Pre-layout bench parser and checker tests"""

from pathlib import Path

import pytest

from lullclock import prelayout
from lullclock.deck import pdk_root
from lullclock.ngspice import SPICEINIT, SimulationError
from lullclock.prelayout import LIMIT, Bench, farthest, judge, worst
from lullclock.sizes import load_sizes

CHOSEN = Path(__file__).parents[1] / "sizes" / "chosen.toml"
BENCH = Bench(prelayout.REQUIRED[0])
VDD = BENCH.corner.vdd


def rails():
    """Measures of a bench that writes and holds perfectly"""
    values = {check.name: check.level * VDD for check in BENCH.checks()}
    values.update({window.name: window.rail * VDD for window in BENCH.windows()})
    return values


def test_missing_ngspice_refused(tmp_path, monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        prelayout.run_bench(BENCH, load_sizes(CHOSEN, prelayout.CELL), tmp_path, pdk_root())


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
    deck = BENCH.deck(load_sizes(CHOSEN, prelayout.CELL), pdk_root())
    lines = deck.lower().splitlines()
    assert any(line.startswith(".ic v(q)=0 v(qn)=1.8") for line in lines)
    assert not any("uic" in line for line in lines)
    assert not any(line.split()[:1] in (["op"], [".op"]) for line in lines)
    assert sum(line.startswith("xload") for line in lines) == 4
    assert any(line.startswith(".subckt lullclock__saff_1 ") for line in lines)
    assert "num_threads=1" in SPICEINIT


def test_deck_asks_every_measure():
    print("every measure named once in the deck")
    deck = BENCH.deck(load_sizes(CHOSEN, prelayout.CELL), pdk_root())
    asked = [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")]
    assert sorted(asked) == sorted(BENCH.analysis().measures)
    assert len(set(asked)) == len(asked)
